role tap

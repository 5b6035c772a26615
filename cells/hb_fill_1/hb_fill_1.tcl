role filler

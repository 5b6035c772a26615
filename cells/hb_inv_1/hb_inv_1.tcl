pin A input
pin Y output -function "!A"

é
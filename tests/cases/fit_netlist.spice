* empty cell library for the fit's error tests

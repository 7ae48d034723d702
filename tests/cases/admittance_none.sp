* No cells: the known-answer deck of the admittance run holds its stand-in in its header

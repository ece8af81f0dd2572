w 1.0
l 6
dummies 1

w 1.41
l 6
dummies 1

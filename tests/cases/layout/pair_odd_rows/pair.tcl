w 60
l 2
finger 10
rows 3
dummy_fingers 1
dummy_rows 1

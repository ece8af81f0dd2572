w 80
l 1
finger 10
rows 2
dummy_fingers 2
dummy_rows 1

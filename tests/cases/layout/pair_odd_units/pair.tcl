w 60
l 1
finger 5
rows 2
dummy_fingers 1
dummy_rows 1

w 320
l 2
finger 20
rows 2
dummy_fingers 1
dummy_rows 1

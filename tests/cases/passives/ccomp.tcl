w 20
l 20
count 1

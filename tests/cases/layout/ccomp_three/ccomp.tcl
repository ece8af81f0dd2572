w 10
l 12
count 3

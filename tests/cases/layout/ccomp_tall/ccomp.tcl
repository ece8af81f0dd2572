w 10
l 30
count 2

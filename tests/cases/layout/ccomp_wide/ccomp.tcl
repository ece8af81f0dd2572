w 30
l 10
count 2

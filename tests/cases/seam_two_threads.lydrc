# deck with two thread lines
FEOL    = false # front-end-of-line checks
deep
threads(4)
threads(2)

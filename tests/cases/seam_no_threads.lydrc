# deck without a thread line
FEOL    = false # front-end-of-line checks
BEOL    = true # back-end-of-line checks
deep

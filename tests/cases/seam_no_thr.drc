# deck with a fixed thread count
deep
threads(4)

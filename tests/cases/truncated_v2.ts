! Touchstone 2.0 that states 3 frequencies and holds 2. Must fail to read.
[Version] 2.0
# GHz S RI R 50
[Number of Ports] 2
[Two-Port Data Order] 21_12
[Number of Frequencies] 3
[Network Data]
76.0 0.20 -0.10 2.80 1.10 0.05 0.02 0.30 -0.20
78.0 0.21 -0.11 2.75 1.20 0.05 0.02 0.31 -0.21
[End]

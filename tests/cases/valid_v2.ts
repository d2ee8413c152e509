! Touchstone 2.0, three frequencies: valid.
[Version] 2.0
# GHz S RI R 50
[Number of Ports] 2
[Two-Port Data Order] 21_12
[Number of Frequencies] 3
[Network Data]
76.0 0.20 -0.10 2.80 1.10 0.05 0.02 0.30 -0.20
78.0 0.21 -0.11 2.75 1.20 0.05 0.02 0.31 -0.21
80.0 0.22 -0.12 2.70 1.30 0.05 0.03 0.32 -0.22
[End]

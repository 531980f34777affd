# t8 cut short in the middle of an inline table: not valid TOML.
name = "t8"
library = "targe_t8"
pitch = 0.34
pitches = 8
height = 2.72

[bands]
N = { y0 = 0.235, y1 = 0.885
P = { y0 = 1.485, y1 = 2.16 }

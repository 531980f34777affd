"""Readers and writers: GDS, Magic .mag, LEF, SPICE/CDL and the drawn-cell record."""

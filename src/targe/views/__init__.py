"""Views written from the characterisation: verilog.py (functional model with specify delays from
the typical Liberty)."""

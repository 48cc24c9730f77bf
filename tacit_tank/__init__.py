"""tacit-tank: measurements, trim procedure and model of the 2.44 GHz Colpitts VCO."""

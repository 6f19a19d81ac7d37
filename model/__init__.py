"""Time-domain model of the norsigma modulator and its figures."""

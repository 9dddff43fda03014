"""pufir: a 16 Gb/s NRZ receiver slice with a reverse-gain distributed transversal equaliser."""

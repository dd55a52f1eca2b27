"""NONDA measurement post-processing: harmonic and imbalance extraction."""

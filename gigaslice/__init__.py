"""gigaslice: generated APCDP domino cells for IHP SG13G2."""

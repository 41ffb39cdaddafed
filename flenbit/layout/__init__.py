"""Raw-layer layout of the Flenbit bitcells (klayout.db) on IHP SG13G2."""

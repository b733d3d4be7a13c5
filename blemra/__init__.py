"""blemra: layout primitives and a decoupled-read 11T SRAM on IHP SG13G2."""

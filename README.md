# hoptrim

hoptrim sizes, draws, trims and signs off a curvature-compensated bandgap reference on IHP SG13G2 at 3.3 V.

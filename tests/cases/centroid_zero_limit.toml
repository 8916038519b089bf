# ==============================================================================
# centroid_zero_limit.toml  Pairs file with a zero offset limit
# ==============================================================================

max_offset_um = 0.0

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
b       = ["MNUA", "MNUB"]
dummies = ["MNDL", "MNDR"]

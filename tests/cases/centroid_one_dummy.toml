# ==============================================================================
# centroid_one_dummy.toml  Pair that names a single dummy
# ==============================================================================

max_offset_um = 0.01

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
b       = ["MNUA", "MNUB"]
dummies = ["MNDL"]

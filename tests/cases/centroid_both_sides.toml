# ==============================================================================
# centroid_both_sides.toml  Pair that puts one device on both sides
# ==============================================================================

max_offset_um = 0.01

[[pair]]
name    = "nmos_unit"
a       = ["MNX", "MNUA"]
b       = ["MNUA", "MNUB"]
dummies = ["MNDL", "MNDR"]

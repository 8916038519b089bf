# ==============================================================================
# centroid_repeated_name.toml  Two pairs under one name
# ==============================================================================

max_offset_um = 0.01

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
b       = ["MNUA", "MNUB"]
dummies = ["MNDL", "MNDR"]

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
b       = ["MNUA", "MNUB"]
dummies = ["MNDL", "MNDR"]

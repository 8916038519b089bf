# ==============================================================================
# centroid_unknown_field.toml  Pair with a misspelt dummies field
# ==============================================================================

max_offset_um = 0.01

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
b       = ["MNUA", "MNUB"]
dummies = ["MNDL", "MNDR"]
dummys  = ["MNDL", "MNDR"]

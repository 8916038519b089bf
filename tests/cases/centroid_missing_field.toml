# ==============================================================================
# centroid_missing_field.toml  Pair without its b side
# ==============================================================================

max_offset_um = 0.01

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
dummies = ["MNDL", "MNDR"]

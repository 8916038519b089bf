# ==============================================================================
# centroid_missing_limit.toml  Pairs file without max_offset_um
# ==============================================================================

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
b       = ["MNUA", "MNUB"]
dummies = ["MNDL", "MNDR"]

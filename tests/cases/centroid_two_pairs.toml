# ==============================================================================
# centroid_two_pairs.toml  Two pairs, the smaller offset first
# ==============================================================================

max_offset_um = 0.02

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
b       = ["MNUA", "MNUB"]
dummies = ["MNDL", "MNDR"]

[[pair]]
name    = "pmos_unit"
a       = ["MPX"]
b       = ["MPUA", "MPUB"]
dummies = ["MPDL", "MPDR"]

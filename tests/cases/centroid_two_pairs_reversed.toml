# ==============================================================================
# centroid_two_pairs_reversed.toml  Two pairs, the larger offset first
# ==============================================================================

max_offset_um = 0.02

[[pair]]
name    = "pmos_unit"
a       = ["MPX"]
b       = ["MPUA", "MPUB"]
dummies = ["MPDL", "MPDR"]

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
b       = ["MNUA", "MNUB"]
dummies = ["MNDL", "MNDR"]

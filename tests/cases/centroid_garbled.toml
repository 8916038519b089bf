# ==============================================================================
# centroid_garbled.toml  Pairs file with a broken table header
# ==============================================================================

max_offset_um = 0.01

[[pair
name    = "nmos_unit"
a       = ["MNX"]

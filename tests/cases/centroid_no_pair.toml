# ==============================================================================
# centroid_no_pair.toml  Pairs file with a limit and no pair
# ==============================================================================

max_offset_um = 0.01

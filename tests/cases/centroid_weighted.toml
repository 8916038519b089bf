# ==============================================================================
# centroid_weighted.toml  Pair of unequal gates for the hand calculation
# ==============================================================================

max_offset_um = 2.0

[[pair]]
name    = "weighted"
a       = ["MA"]
b       = ["MBL", "MBR"]
dummies = ["MDL", "MDR"]

# ==============================================================================
# centroid_absent_device.toml  Pair naming a device not drawn
# ==============================================================================

max_offset_um = 0.01

[[pair]]
name    = "nmos_unit"
a       = ["MNX"]
b       = ["MNUA", "MNUC"]
dummies = ["MNDL", "MNDR"]

# ==============================================================================
# passives_garbled.toml  Passives table cut off inside an entry
# ==============================================================================

kit = "ihp-sg13g2"

[[rppd]
corner     = "typ
temp       = 27

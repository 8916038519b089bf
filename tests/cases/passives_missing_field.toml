# ==============================================================================
# passives_missing_field.toml  Passives table whose rppd entry lacks end_ohm
# ==============================================================================

kit = "ihp-sg13g2"

[[rppd]]
corner     = "typ"
temp       = 27
width_um   = 1.0
ohm_per_um = 256.916996

[[cmim]]
corner     = "typ"
temp       = 27
ff_per_um2 = 1.5
ff_per_um  = 0.04

# ==============================================================================
# passives_text_value.toml  Passives table with a density given as text
# ==============================================================================

kit = "ihp-sg13g2"

[[rppd]]
corner     = "typ"
temp       = 27
width_um   = 1.0
ohm_per_um = 256.916996
end_ohm    = 70.0

[[cmim]]
corner     = "typ"
temp       = 27
ff_per_um2 = "1.5"
ff_per_um  = 0.04

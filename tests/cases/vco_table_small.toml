# ==============================================================================
# vco_table_small.toml  Two-point VCO table with linear curves
# ==============================================================================
# The ring runs at 0.03 and 0.025 GHz per uA, so 1.2 GHz needs 40 and 48 uA.
# The fronts less the branch give 32 and 30 uA at 0.6 V, rising 75 uA/V for
# R_V = 6 kOhm and 50 uA/V for 9 kOhm.

kit         = "ihp-sg13g2"
source      = "hand-made"
diode_units = 10
rail_ua     = [10, 20, 40, 80, 160]
control_ohm = [6000.0, 9000.0]
supply_ohm  = [100000.0]

[sizes.legs]
base_units = 5

[[point]]
process       = "tt"
res           = "typ"
vdd           = 1.08
temp          = -40
reference_ua  = 18.0
frequency_ghz = [0.3, 0.6, 1.2, 2.4, 4.8]
control_v     = [0.2, 0.6, 1.0]
sum_ua        = [
    [4.0, 34.0, 64.0],
    [14.0, 34.0, 54.0],
]
branch_ua     = [2.0]

[[point]]
process       = "tt"
res           = "typ"
vdd           = 1.32
temp          = 125
reference_ua  = 18.0
frequency_ghz = [0.25, 0.5, 1.0, 2.0, 4.0]
control_v     = [0.2, 0.6, 1.0]
sum_ua        = [
    [2.0, 32.0, 62.0],
    [12.0, 32.0, 52.0],
]
branch_ua     = [2.0]

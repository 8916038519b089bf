{# ============================================================================== #}
{# xschemrc.j2  xschem setup beside the committed schematics #}
{# ============================================================================== #}
# ==============================================================================
# xschemrc  Kit and project symbols for the generated schematics
# ==============================================================================
# {{ note }}

# Kit symbols and models
set env(PDK) {{ kit }}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1

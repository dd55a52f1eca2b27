# =============================================================================
# grid.toml  Small corner grid, test input of corners/report.py
# =============================================================================

kind = "models"
kit  = "sky130"
name = "nonda_grid"

corner = [
  { name = "tt",                process = "tt", vdd = 1.8, temp = 27  },
  { name = "ss_1v7_105_rchigh", process = "ss", vdd = 1.7, temp = 105, res = "high", cap = "high" },
  { name = "ff_1v9_105_rclow",  process = "ff", vdd = 1.9, temp = 105, res = "low",  cap = "low"  },
]

[[spec]]
name   = "vout_2f"
figure = "band.vout_2f_vpp"
min    = 0.25
unit   = "V"
about  = "Differential 2f output, 2.0 to 2.5 GHz"

[[spec]]
name    = "fund_supp_1000mhz"
figure  = "band.fund_supp_dbc_1000mhz"
stretch = true
unit    = "dBc"
about   = "Fundamental suppression, 1.0 GHz input"

[[spec]]
name    = "fund_supp_1250mhz"
figure  = "band.fund_supp_dbc_1250mhz"
stretch = true
unit    = "dBc"
about   = "Fundamental suppression, 1.25 GHz input"

[[spec]]
name    = "fund_supp_mismatch"
figure  = "band.fund_supp_dbc"
min     = 25
unit    = "dBc"
samples = 3
corners = ["tt"]
about   = "Fundamental suppression, every mismatch sample"

[[spec]]
name    = "offset_untrimmed"
figure  = "trim.offset_untrimmed_mv"
stretch = true
unit    = "mV"
samples = 3
corners = ["tt"]
about   = "Untrimmed differential DC offset, reported"

[[spec]]
name    = "edged_fund_supp"
figure  = "band_edged.fund_supp_dbc"
stretch = true
unit    = "dBc"
corners = ["tt", "ff_1v9_105_rclow"]
about   = "Fundamental suppression, edged clock"

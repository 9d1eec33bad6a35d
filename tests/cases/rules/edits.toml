# ------------------------------------------------------------------------------
# edits.toml    Device edits of the rule check cases
# ------------------------------------------------------------------------------
# Each case sets parameters of one device of INV_RA_X1.spice. A case with a
# reason must fail with that text; a case without one must pass.

[nmos_length_over]
device = "XMN1"
set    = { l = "0.455u" }
reason = "length 0.4550 um is not 0.45 um"

[nmos_length_under]
device = "XMN1"
set    = { l = "0.445u" }
reason = "length 0.4450 um is not 0.45 um"

[pmos_length_over]
device = "XMP2"
set    = { l = "0.405u" }
reason = "length 0.4050 um is not 0.4 um"

[width_off_step]
device = "XMP1"
set    = { w = "0.802u" }
reason = "off the 0.005 um step"

[width_under]
device = "XMN1"
set    = { w = "0.295u" }
reason = "finger width 0.2950 um is under 0.3 um"

[width_at_minimum]
device = "XMN1"
set    = { w = "0.30u" }

[nmos_width_over]
device = "XMN2"
set    = { w = "0.805u" }
reason = "finger width 0.8050 um is over 0.8 um"

[pmos_width_over]
device = "XMP2"
set    = { w = "1.365u" }
reason = "finger width 1.3650 um is over 1.36 um"

[pmos_width_at_maximum]
device = "XMP2"
set    = { w = "1.36u" }

[fingers_at_maximum]
device = "XMP2"
set    = { w = "2.72u", ng = "2" }

[fingers_over]
device = "XMP2"
set    = { w = "2.73u", ng = "2" }
reason = "finger width 1.3650 um is over 1.36 um"

[pass_width_under]
device = "XMNH"
set    = { w = "0.595u" }
reason = "pass width 0.5950 um is outside 0.6 to 0.8 um"

[pass_width_over]
device = "XMNL"
set    = { w = "0.805u" }
reason = "pass width 0.8050 um is outside 0.6 to 0.8 um"

[pass_width_at_maximum]
device = "XMNL"
set    = { w = "0.80u" }

[keeper_width_over]
device = "XMPK"
set    = { w = "0.305u" }
reason = "keeper width 0.3050 um is not 0.3 um"

[keeper_length_under]
device = "XMPK"
set    = { l = "0.795u" }
reason = "keeper length 0.7950 um is outside 0.8 to 1.2 um"

[keeper_length_over]
device = "XMPK"
set    = { l = "1.205u" }
reason = "keeper length 1.2050 um is outside 0.8 to 1.2 um"

[keeper_length_at_minimum]
device = "XMPK"
set    = { l = "0.80u" }

[keeper_length_at_maximum]
device = "XMPK"
set    = { l = "1.20u" }

[unknown_model]
device = "XMN1"
set    = { model = "nokit_nmos" }
reason = "model nokit_nmos is neither sg13_hv_nmos nor sg13_hv_pmos"

kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "supply_current"
figure = "chop.supply_ua"
max = 90
unit = "uA"
about = "Supply current"

[[spec]]
name = "gain_error"
figure = "trim.gain_error_pct"
min = -5
max = 5
unit = "%"
about = "Gain error"

[[spec]]
name = "tia_phase_margin"
figure = "tia_loop.pm_diff_deg"
min = 55
unit = "deg"
about = "TIA phase margin"

[[spec]]
name = "sfdr_model"
figure = "model.sfdr_db"
min = 42
unit = "dB"
about = "SFDR (model)"

[[spec]]
name = "product_1k"
figure = "tones.p1k_err_pct"
min = -10
max = 10
unit = "%"
about = "1 kHz product term"

[[spec]]
name = "offset_stretch"
figure = "chop.offset_pct_fs"
max = 0.1
unit = "% FS"
about = "Offset, stretch goal"
stretch = true

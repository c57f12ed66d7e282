# ==============================================================================
# check_ref3tap.toml          sign-off configuration for the check tests
# ==============================================================================

include = "signoff/ref3tap.limits.toml"
name    = "ref3tap"

[[bench]]
name = "dcop"
deck = "benches/dcop.sp"
cell = "ref3tap"

[[bench]]
name = "stability"
deck = "benches/stability.sp"
cell = "ref3tap"

[[bench]]
name = "tempco"
deck = "benches/tempco.sp"
cell = "ref3tap"

[[bench]]
name = "mux_ron"
deck = "benches/mux_ron.sp"
cell = "tapmux3"

[[spec]]
name    = "tap_accuracy"
figure  = "dcop.tap_error_pct"
cell    = "ref3tap"
max     = 2
corners = ["tt"]

[[spec]]
name   = "ctat_stability"
figure = "stability.r2t_pp_mv"
cell   = "ref3tap"
max    = 1
at     = { vdd = 5.5, temp = [-40, 27, 125] }

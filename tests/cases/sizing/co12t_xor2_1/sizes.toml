# ------------------------------------------------------------------------------
# sizes.toml : chosen sizing of co12t_xor2_1, sizing check case
# ------------------------------------------------------------------------------

# Point co12t_xor2_1_c002 of the sizing.csv beside it. Widths and lengths are
# in um.

[size]
wn     = 0.50
ln     = 0.15
wp     = 0.74
lp     = 0.15
wn_inv = 0.36
ln_inv = 0.15
wp_inv = 0.42
lp_inv = 0.15

[range]
wn     = [0.36, 0.635, 0.025]
ln     = [0.15, 0.995, 0.005]
wp     = [0.42, 1.27, 0.025]
lp     = [0.15, 0.995, 0.005]
wn_inv = [0.36, 0.635, 0.025]
ln_inv = [0.15, 0.995, 0.005]
wp_inv = [0.42, 1.27, 0.025]
lp_inv = [0.15, 0.995, 0.005]

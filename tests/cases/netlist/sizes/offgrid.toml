# ------------------------------------------------------------------------------
# offgrid.toml : nfet width off the 5 nm grid
# ------------------------------------------------------------------------------

[size]
wn  = 0.523
ln  = 0.15
nfn = 1
wp  = 0.84
lp  = 0.15
nfp = 1

# ------------------------------------------------------------------------------
# garbled.toml : sizes file that is not TOML
# ------------------------------------------------------------------------------

[size]
wn  = 0.52
ln  = 0.15 um
wp  = 0.84
lp  = 0.15
nfn = 1
nfp = 1

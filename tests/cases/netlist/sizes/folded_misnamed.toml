# ------------------------------------------------------------------------------
# folded_misnamed.toml : 0.83 um nfet folded into two 0.415 um fingers
# ------------------------------------------------------------------------------

[size]
wn  = 0.83
ln  = 0.15
nfn = 2
wp  = 0.84
lp  = 0.15
nfp = 1

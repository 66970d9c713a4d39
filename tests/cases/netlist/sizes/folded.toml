# ------------------------------------------------------------------------------
# folded.toml : 0.80 um nfet folded into two fingers
# ------------------------------------------------------------------------------

[size]
wn  = 0.80
ln  = 0.15
nfn = 2
wp  = 0.84
lp  = 0.15
nfp = 1

# ------------------------------------------------------------------------------
# edge.toml : nfet exactly at the narrow limit
# ------------------------------------------------------------------------------

[size]
wn  = 0.42
ln  = 0.15
nfn = 1
wp  = 0.84
lp  = 0.15
nfp = 1

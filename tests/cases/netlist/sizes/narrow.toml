# ------------------------------------------------------------------------------
# narrow.toml : nfet one grid step below the narrow limit
# ------------------------------------------------------------------------------

[size]
wn  = 0.415
ln  = 0.15
nfn = 1
wp  = 0.84
lp  = 0.15
nfp = 1

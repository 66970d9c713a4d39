# ------------------------------------------------------------------------------
# long.toml : narrow nfet with a length no special bin holds
# ------------------------------------------------------------------------------

[size]
wn  = 0.36
ln  = 0.25
nfn = 1
wp  = 0.84
lp  = 0.15
nfp = 1

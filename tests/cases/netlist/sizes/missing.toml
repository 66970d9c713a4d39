# ------------------------------------------------------------------------------
# missing.toml : nfet width left out
# ------------------------------------------------------------------------------

[size]
ln  = 0.15
nfn = 1
wp  = 0.84
lp  = 0.15
nfp = 1

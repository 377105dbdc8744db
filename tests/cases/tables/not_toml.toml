# ----------------------------------------------------------------------------
# not_toml.toml: table that is not valid TOML
# ----------------------------------------------------------------------------

name    = "boxa_bad_1"
summary = "Two-input test cell
drive   = 1

# ----------------------------------------------------------------------------
# cell.toml: three-input test cell with mixed operators
# ----------------------------------------------------------------------------

name    = "boxa_case_1"
summary = "Test cell whose functions mix XOR, AND and OR"
drive   = 1
ports   = ["C", "A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "X"]

# Pins

[pin.C]
direction = "input"

[pin.A]
direction = "input"

[pin.B]
direction = "input"

[pin.VGND]
direction = "inout"
use       = "ground"

[pin.VNB]
direction = "inout"
use       = "ground"

[pin.VPB]
direction = "inout"
use       = "power"

[pin.VPWR]
direction = "inout"
use       = "power"

[pin.Y]
direction = "output"
function  = "!(A | C) | B & !C"

[pin.X]
direction = "output"
function  = "A & B ^ C"

# Records kept for other readers

[node.x0]
function = "A & B"

[[device]]
name  = "MN0"
type  = "nfet_01v8"
width = 0.42

[[swing]]
node = "x0"

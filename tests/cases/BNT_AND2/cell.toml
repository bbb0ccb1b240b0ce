# BNT_AND2: facts of the test-case AND2 stage (tests/cases, not a library cell)
name = "BNT_AND2"
logic = "A&B"
bootstrap_nodes = ["BOOT", "BOOTB"]
drive_load_fF = 3        # wire per output rail the bench loads it with

[pins]
A = { direction = "input", phase = "phi3", use = "signal" }
AN = { direction = "input", phase = "phi3", use = "signal" }
B = { direction = "input", phase = "phi3", use = "signal" }
BN = { direction = "input", phase = "phi3", use = "signal" }
OUT = { direction = "output", phase = "phi0", use = "signal" }
OUTB = { direction = "output", phase = "phi0", use = "signal" }
phi0 = { direction = "input", phase = "phi0", use = "clock" }
phi2 = { direction = "input", phase = "phi2", use = "clock" }
phi3 = { direction = "input", phase = "phi3", use = "clock" }
VPWR = { direction = "inout", use = "power" }
VGND = { direction = "inout", use = "ground" }
VPB = { direction = "inout", use = "power" }
VNB = { direction = "inout", use = "ground" }

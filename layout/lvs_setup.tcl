source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# DUMMIES
# Devices with every terminal on one net are dropped on both sides, because
# the reference draws dummy pnps and resistors that its schematic leaves out.
foreach dev {sky130_fd_pr__pnp_05v5_W3p40L3p40 sky130_fd_pr__res_high_po
             sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5} {
    ignore shorted "-circuit1 $dev"
    ignore shorted "-circuit2 $dev"
}

# ----------------------------------------------------------------------------
# elkhorn_loin.tcl    LO coupling and quad gate bias network
# ----------------------------------------------------------------------------

# The geometry is coupling::draw in elkhorn_rfin.tcl, which must be sourced
# first.
proc draw_elkhorn_loin {} {
    coupling::draw elkhorn_loin LOP LON
}

* ----------------------------------------------------------------------------
* macro.inc    schematic of the hard macro and its blocks
* ----------------------------------------------------------------------------
* Where a configuration lists elkhorn_macro as a cell, signoff's extracted copy
* replaces the one included here.
.include $ROOT/ip/elkhorn_core.spice
.include $ROOT/ip/elkhorn_rfin.spice
.include $ROOT/ip/elkhorn_loin.spice
.include $ROOT/ip/elkhorn_ifbuf.spice
.include $ROOT/ip/elkhorn_macro.spice

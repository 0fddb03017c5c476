* wire loads of the longer nets, each scaled by cspread
* wire multiplies the sampling network and the interpolator output alone: 2 stands in for a layout
* and 1 is the estimate the wire-load study compares against
.param c_wire_ctle_out = {8f*wire*cspread}
.param c_wire_hold = {5f*wire*cspread}
.param c_wire_pi_out = {10f*wire*cspread}
.param c_wire_clock = {15f*cspread}
.param c_wire_comparator_out = {3f*cspread}
.param c_wire_local = {0.15f*cspread}

* wire loads of the longer nets, each scaled by wire and cspread
* wire is 1 from the layout estimate and 2 in the wire-load study
.param c_wire_ctle_out = {8f*wire*cspread}
.param c_wire_hold = {5f*wire*cspread}
.param c_wire_pi_out = {10f*wire*cspread}
.param c_wire_clock = {15f*wire*cspread}
.param c_wire_comparator_out = {3f*wire*cspread}
.param c_wire_local = {0.15f*cspread}

"""Layout generators that write Magic Tcl and the matching SPICE schematic."""

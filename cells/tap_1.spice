* zucas12t__tap_1: well and substrate tap. The nwell is tied to VPWR and the
* substrate to VGND inside the cell, so they are not pins (as in the kit's tap cells).
.subckt zucas12t__tap_1 VPWR VGND
.ends zucas12t__tap_1

* iref pin load, the route from the chip's bias block
* At least 2 pF at every cap corner. A sweep may set iref_cap_pf.
.param iref_cap_pf = 2
.param pin_side = {sqrt(iref_cap_pf/0.9/1.5e-3)*1u}
xcpin iref 0 cap_cmim w={pin_side} l={pin_side}

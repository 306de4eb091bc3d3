* nodes that the krummenacher holds through power-down, one line each: for the operating point only,
* the held starts copy them from the acquiring copy and the empty start grounds them
xheldck xdut.xfront.xkrum.ck xempty.xfront.xkrum.ck xlow.xfront.xkrum.ck xacq.xkrum.ck preset held_node

vpreset preset 0 pwl(0 1 10n 1 11n 0)

.subckt held_node held empty low copy preset
ebuffer buffer 0 copy 0 1
sheld held buffer preset 0 preset_switch
slow low buffer preset 0 preset_switch
sempty empty 0 preset 0 preset_switch
.model preset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
.ends

* Nodes of the HBT headroom check
save v(c1) v(e1) v(c2) v(e2)
save v(xcore.bias) v(xcore.xamp.d1) v(xcore.xamp.d2)

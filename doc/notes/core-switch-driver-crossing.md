# Switch driver crossing low

The first elk_swdrv was two inverters in series, in to xp and xp to xn. When in rose, xp fell one stage before xn rose, so both switch gates sat near 0.21 V at typ. The 8-unit cell drain then fell to 0.07 V, the source left saturation, and the gate line took a 26 mV kick that stretched the code-step settling.

The fix gates the pull-down of xp by xn instead of by in, with xn made from in by two inverters. xp can then fall only once xn is high, and on the other edge the strong pull-up of xp overpowers the weak pull-down until xn falls. The gates now cross at 0.86 V or more at slow_hot and at 0.94 V or more at typ, and the driver keeps six devices.

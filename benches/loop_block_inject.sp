* Loop break at the amplifier feedback input
* vinj carries the voltage injection and iinj the current injection, one at a
* time. Both are zero at DC, so the operating point is the closed loop's own.
vinj inp fbd dc 0 ac 0
iinj 0 inp dc 0 ac 0

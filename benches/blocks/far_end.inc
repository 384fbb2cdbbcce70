* Channel and far end as in the lane, from the pads (padp, padn)

.include ../channel/channel.sp
Vfar vcc_far 0 {vcc}
Xch padp padn rxp rxn channel
Xpfp rxp vcc_far 0 pad
Xpfn rxn vcc_far 0 pad
Rrxp rxp rxc 50
Rrxn rxn rxc 50
Crx rxc 0 10p

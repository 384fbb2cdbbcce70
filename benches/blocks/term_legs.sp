* blocks: termination legs one at a time, small-signal at six drops below vcc

* corner: typical; the kit's .spiceinit puts its model folder on the source path
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2 vcc=2.5

* cells
.include ../../cells/termination.sp

* drops below vcc, a pair to each set of instances
.param drop1=0.35 drop2=0.56 drop3=0.77 drop4=0.98 drop5=1.19 drop6=1.4

* In each set the termination is switched all off (f), all on (a), and all on but leg k (mK),
* so a leg's current is the difference of two instances at the same drop. The gates come from
* the rails, as in termination_codes.sp.
Vvcc vcc 0 {vcc}
* set 1: tp at drop1, tn at drop2
Vs1fp s1fp 0 dc {vcc-drop1} ac 1
Vs1fn s1fn 0 dc {vcc-drop2} ac 1
Xs1f s1fp s1fn vcc vcc vcc vcc vcc vcc vcc 0 termination
Vs1ap s1ap 0 dc {vcc-drop1} ac 1
Vs1an s1an 0 dc {vcc-drop2} ac 1
Xs1a s1ap s1an 0 0 0 0 0 0 vcc 0 termination
Vs1m0p s1m0p 0 dc {vcc-drop1} ac 1
Vs1m0n s1m0n 0 dc {vcc-drop2} ac 1
Xs1m0 s1m0p s1m0n vcc 0 0 0 0 0 vcc 0 termination
Vs1m1p s1m1p 0 dc {vcc-drop1} ac 1
Vs1m1n s1m1n 0 dc {vcc-drop2} ac 1
Xs1m1 s1m1p s1m1n 0 vcc 0 0 0 0 vcc 0 termination
Vs1m2p s1m2p 0 dc {vcc-drop1} ac 1
Vs1m2n s1m2n 0 dc {vcc-drop2} ac 1
Xs1m2 s1m2p s1m2n 0 0 vcc 0 0 0 vcc 0 termination
Vs1m3p s1m3p 0 dc {vcc-drop1} ac 1
Vs1m3n s1m3n 0 dc {vcc-drop2} ac 1
Xs1m3 s1m3p s1m3n 0 0 0 vcc 0 0 vcc 0 termination
Vs1m4p s1m4p 0 dc {vcc-drop1} ac 1
Vs1m4n s1m4n 0 dc {vcc-drop2} ac 1
Xs1m4 s1m4p s1m4n 0 0 0 0 vcc 0 vcc 0 termination
Vs1m5p s1m5p 0 dc {vcc-drop1} ac 1
Vs1m5n s1m5n 0 dc {vcc-drop2} ac 1
Xs1m5 s1m5p s1m5n 0 0 0 0 0 vcc vcc 0 termination

* set 2: tp at drop3, tn at drop4
Vs2fp s2fp 0 dc {vcc-drop3} ac 1
Vs2fn s2fn 0 dc {vcc-drop4} ac 1
Xs2f s2fp s2fn vcc vcc vcc vcc vcc vcc vcc 0 termination
Vs2ap s2ap 0 dc {vcc-drop3} ac 1
Vs2an s2an 0 dc {vcc-drop4} ac 1
Xs2a s2ap s2an 0 0 0 0 0 0 vcc 0 termination
Vs2m0p s2m0p 0 dc {vcc-drop3} ac 1
Vs2m0n s2m0n 0 dc {vcc-drop4} ac 1
Xs2m0 s2m0p s2m0n vcc 0 0 0 0 0 vcc 0 termination
Vs2m1p s2m1p 0 dc {vcc-drop3} ac 1
Vs2m1n s2m1n 0 dc {vcc-drop4} ac 1
Xs2m1 s2m1p s2m1n 0 vcc 0 0 0 0 vcc 0 termination
Vs2m2p s2m2p 0 dc {vcc-drop3} ac 1
Vs2m2n s2m2n 0 dc {vcc-drop4} ac 1
Xs2m2 s2m2p s2m2n 0 0 vcc 0 0 0 vcc 0 termination
Vs2m3p s2m3p 0 dc {vcc-drop3} ac 1
Vs2m3n s2m3n 0 dc {vcc-drop4} ac 1
Xs2m3 s2m3p s2m3n 0 0 0 vcc 0 0 vcc 0 termination
Vs2m4p s2m4p 0 dc {vcc-drop3} ac 1
Vs2m4n s2m4n 0 dc {vcc-drop4} ac 1
Xs2m4 s2m4p s2m4n 0 0 0 0 vcc 0 vcc 0 termination
Vs2m5p s2m5p 0 dc {vcc-drop3} ac 1
Vs2m5n s2m5n 0 dc {vcc-drop4} ac 1
Xs2m5 s2m5p s2m5n 0 0 0 0 0 vcc vcc 0 termination

* set 3: tp at drop5, tn at drop6
Vs3fp s3fp 0 dc {vcc-drop5} ac 1
Vs3fn s3fn 0 dc {vcc-drop6} ac 1
Xs3f s3fp s3fn vcc vcc vcc vcc vcc vcc vcc 0 termination
Vs3ap s3ap 0 dc {vcc-drop5} ac 1
Vs3an s3an 0 dc {vcc-drop6} ac 1
Xs3a s3ap s3an 0 0 0 0 0 0 vcc 0 termination
Vs3m0p s3m0p 0 dc {vcc-drop5} ac 1
Vs3m0n s3m0n 0 dc {vcc-drop6} ac 1
Xs3m0 s3m0p s3m0n vcc 0 0 0 0 0 vcc 0 termination
Vs3m1p s3m1p 0 dc {vcc-drop5} ac 1
Vs3m1n s3m1n 0 dc {vcc-drop6} ac 1
Xs3m1 s3m1p s3m1n 0 vcc 0 0 0 0 vcc 0 termination
Vs3m2p s3m2p 0 dc {vcc-drop5} ac 1
Vs3m2n s3m2n 0 dc {vcc-drop6} ac 1
Xs3m2 s3m2p s3m2n 0 0 vcc 0 0 0 vcc 0 termination
Vs3m3p s3m3p 0 dc {vcc-drop5} ac 1
Vs3m3n s3m3n 0 dc {vcc-drop6} ac 1
Xs3m3 s3m3p s3m3n 0 0 0 vcc 0 0 vcc 0 termination
Vs3m4p s3m4p 0 dc {vcc-drop5} ac 1
Vs3m4n s3m4n 0 dc {vcc-drop6} ac 1
Xs3m4 s3m4p s3m4n 0 0 0 0 vcc 0 vcc 0 termination
Vs3m5p s3m5p 0 dc {vcc-drop5} ac 1
Vs3m5n s3m5n 0 dc {vcc-drop6} ac 1
Xs3m5 s3m5p s3m5n 0 0 0 0 0 vcc vcc 0 termination

.control
ac lin 1 1meg 1meg
write term_legs.raw all
.endc

.end

* blocks: termination at every code, each side at its pad's level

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

* pad level below vcc
.param drop=0.5

* one termination a code
* The switch gates come from the rails here; the code_shift bench holds the shifted drive to
* within 1 % of it.
Vvcc vcc 0 {vcc}
Vp0 p0 0 {vcc-drop}
Vn0 n0 0 {vcc-drop}
Xt0 p0 n0 vcc vcc vcc vcc vcc vcc vcc 0 termination
Vp1 p1 0 {vcc-drop}
Vn1 n1 0 {vcc-drop}
Xt1 p1 n1 0 vcc vcc vcc vcc vcc vcc 0 termination
Vp2 p2 0 {vcc-drop}
Vn2 n2 0 {vcc-drop}
Xt2 p2 n2 vcc 0 vcc vcc vcc vcc vcc 0 termination
Vp3 p3 0 {vcc-drop}
Vn3 n3 0 {vcc-drop}
Xt3 p3 n3 0 0 vcc vcc vcc vcc vcc 0 termination
Vp4 p4 0 {vcc-drop}
Vn4 n4 0 {vcc-drop}
Xt4 p4 n4 vcc vcc 0 vcc vcc vcc vcc 0 termination
Vp5 p5 0 {vcc-drop}
Vn5 n5 0 {vcc-drop}
Xt5 p5 n5 0 vcc 0 vcc vcc vcc vcc 0 termination
Vp6 p6 0 {vcc-drop}
Vn6 n6 0 {vcc-drop}
Xt6 p6 n6 vcc 0 0 vcc vcc vcc vcc 0 termination
Vp7 p7 0 {vcc-drop}
Vn7 n7 0 {vcc-drop}
Xt7 p7 n7 0 0 0 vcc vcc vcc vcc 0 termination
Vp8 p8 0 {vcc-drop}
Vn8 n8 0 {vcc-drop}
Xt8 p8 n8 vcc vcc vcc 0 vcc vcc vcc 0 termination
Vp9 p9 0 {vcc-drop}
Vn9 n9 0 {vcc-drop}
Xt9 p9 n9 0 vcc vcc 0 vcc vcc vcc 0 termination
Vp10 p10 0 {vcc-drop}
Vn10 n10 0 {vcc-drop}
Xt10 p10 n10 vcc 0 vcc 0 vcc vcc vcc 0 termination
Vp11 p11 0 {vcc-drop}
Vn11 n11 0 {vcc-drop}
Xt11 p11 n11 0 0 vcc 0 vcc vcc vcc 0 termination
Vp12 p12 0 {vcc-drop}
Vn12 n12 0 {vcc-drop}
Xt12 p12 n12 vcc vcc 0 0 vcc vcc vcc 0 termination
Vp13 p13 0 {vcc-drop}
Vn13 n13 0 {vcc-drop}
Xt13 p13 n13 0 vcc 0 0 vcc vcc vcc 0 termination
Vp14 p14 0 {vcc-drop}
Vn14 n14 0 {vcc-drop}
Xt14 p14 n14 vcc 0 0 0 vcc vcc vcc 0 termination
Vp15 p15 0 {vcc-drop}
Vn15 n15 0 {vcc-drop}
Xt15 p15 n15 0 0 0 0 vcc vcc vcc 0 termination
Vp16 p16 0 {vcc-drop}
Vn16 n16 0 {vcc-drop}
Xt16 p16 n16 vcc vcc vcc vcc 0 vcc vcc 0 termination
Vp17 p17 0 {vcc-drop}
Vn17 n17 0 {vcc-drop}
Xt17 p17 n17 0 vcc vcc vcc 0 vcc vcc 0 termination
Vp18 p18 0 {vcc-drop}
Vn18 n18 0 {vcc-drop}
Xt18 p18 n18 vcc 0 vcc vcc 0 vcc vcc 0 termination
Vp19 p19 0 {vcc-drop}
Vn19 n19 0 {vcc-drop}
Xt19 p19 n19 0 0 vcc vcc 0 vcc vcc 0 termination
Vp20 p20 0 {vcc-drop}
Vn20 n20 0 {vcc-drop}
Xt20 p20 n20 vcc vcc 0 vcc 0 vcc vcc 0 termination
Vp21 p21 0 {vcc-drop}
Vn21 n21 0 {vcc-drop}
Xt21 p21 n21 0 vcc 0 vcc 0 vcc vcc 0 termination
Vp22 p22 0 {vcc-drop}
Vn22 n22 0 {vcc-drop}
Xt22 p22 n22 vcc 0 0 vcc 0 vcc vcc 0 termination
Vp23 p23 0 {vcc-drop}
Vn23 n23 0 {vcc-drop}
Xt23 p23 n23 0 0 0 vcc 0 vcc vcc 0 termination
Vp24 p24 0 {vcc-drop}
Vn24 n24 0 {vcc-drop}
Xt24 p24 n24 vcc vcc vcc 0 0 vcc vcc 0 termination
Vp25 p25 0 {vcc-drop}
Vn25 n25 0 {vcc-drop}
Xt25 p25 n25 0 vcc vcc 0 0 vcc vcc 0 termination
Vp26 p26 0 {vcc-drop}
Vn26 n26 0 {vcc-drop}
Xt26 p26 n26 vcc 0 vcc 0 0 vcc vcc 0 termination
Vp27 p27 0 {vcc-drop}
Vn27 n27 0 {vcc-drop}
Xt27 p27 n27 0 0 vcc 0 0 vcc vcc 0 termination
Vp28 p28 0 {vcc-drop}
Vn28 n28 0 {vcc-drop}
Xt28 p28 n28 vcc vcc 0 0 0 vcc vcc 0 termination
Vp29 p29 0 {vcc-drop}
Vn29 n29 0 {vcc-drop}
Xt29 p29 n29 0 vcc 0 0 0 vcc vcc 0 termination
Vp30 p30 0 {vcc-drop}
Vn30 n30 0 {vcc-drop}
Xt30 p30 n30 vcc 0 0 0 0 vcc vcc 0 termination
Vp31 p31 0 {vcc-drop}
Vn31 n31 0 {vcc-drop}
Xt31 p31 n31 0 0 0 0 0 vcc vcc 0 termination
Vp32 p32 0 {vcc-drop}
Vn32 n32 0 {vcc-drop}
Xt32 p32 n32 vcc vcc vcc vcc vcc 0 vcc 0 termination
Vp33 p33 0 {vcc-drop}
Vn33 n33 0 {vcc-drop}
Xt33 p33 n33 0 vcc vcc vcc vcc 0 vcc 0 termination
Vp34 p34 0 {vcc-drop}
Vn34 n34 0 {vcc-drop}
Xt34 p34 n34 vcc 0 vcc vcc vcc 0 vcc 0 termination
Vp35 p35 0 {vcc-drop}
Vn35 n35 0 {vcc-drop}
Xt35 p35 n35 0 0 vcc vcc vcc 0 vcc 0 termination
Vp36 p36 0 {vcc-drop}
Vn36 n36 0 {vcc-drop}
Xt36 p36 n36 vcc vcc 0 vcc vcc 0 vcc 0 termination
Vp37 p37 0 {vcc-drop}
Vn37 n37 0 {vcc-drop}
Xt37 p37 n37 0 vcc 0 vcc vcc 0 vcc 0 termination
Vp38 p38 0 {vcc-drop}
Vn38 n38 0 {vcc-drop}
Xt38 p38 n38 vcc 0 0 vcc vcc 0 vcc 0 termination
Vp39 p39 0 {vcc-drop}
Vn39 n39 0 {vcc-drop}
Xt39 p39 n39 0 0 0 vcc vcc 0 vcc 0 termination
Vp40 p40 0 {vcc-drop}
Vn40 n40 0 {vcc-drop}
Xt40 p40 n40 vcc vcc vcc 0 vcc 0 vcc 0 termination
Vp41 p41 0 {vcc-drop}
Vn41 n41 0 {vcc-drop}
Xt41 p41 n41 0 vcc vcc 0 vcc 0 vcc 0 termination
Vp42 p42 0 {vcc-drop}
Vn42 n42 0 {vcc-drop}
Xt42 p42 n42 vcc 0 vcc 0 vcc 0 vcc 0 termination
Vp43 p43 0 {vcc-drop}
Vn43 n43 0 {vcc-drop}
Xt43 p43 n43 0 0 vcc 0 vcc 0 vcc 0 termination
Vp44 p44 0 {vcc-drop}
Vn44 n44 0 {vcc-drop}
Xt44 p44 n44 vcc vcc 0 0 vcc 0 vcc 0 termination
Vp45 p45 0 {vcc-drop}
Vn45 n45 0 {vcc-drop}
Xt45 p45 n45 0 vcc 0 0 vcc 0 vcc 0 termination
Vp46 p46 0 {vcc-drop}
Vn46 n46 0 {vcc-drop}
Xt46 p46 n46 vcc 0 0 0 vcc 0 vcc 0 termination
Vp47 p47 0 {vcc-drop}
Vn47 n47 0 {vcc-drop}
Xt47 p47 n47 0 0 0 0 vcc 0 vcc 0 termination
Vp48 p48 0 {vcc-drop}
Vn48 n48 0 {vcc-drop}
Xt48 p48 n48 vcc vcc vcc vcc 0 0 vcc 0 termination
Vp49 p49 0 {vcc-drop}
Vn49 n49 0 {vcc-drop}
Xt49 p49 n49 0 vcc vcc vcc 0 0 vcc 0 termination
Vp50 p50 0 {vcc-drop}
Vn50 n50 0 {vcc-drop}
Xt50 p50 n50 vcc 0 vcc vcc 0 0 vcc 0 termination
Vp51 p51 0 {vcc-drop}
Vn51 n51 0 {vcc-drop}
Xt51 p51 n51 0 0 vcc vcc 0 0 vcc 0 termination
Vp52 p52 0 {vcc-drop}
Vn52 n52 0 {vcc-drop}
Xt52 p52 n52 vcc vcc 0 vcc 0 0 vcc 0 termination
Vp53 p53 0 {vcc-drop}
Vn53 n53 0 {vcc-drop}
Xt53 p53 n53 0 vcc 0 vcc 0 0 vcc 0 termination
Vp54 p54 0 {vcc-drop}
Vn54 n54 0 {vcc-drop}
Xt54 p54 n54 vcc 0 0 vcc 0 0 vcc 0 termination
Vp55 p55 0 {vcc-drop}
Vn55 n55 0 {vcc-drop}
Xt55 p55 n55 0 0 0 vcc 0 0 vcc 0 termination
Vp56 p56 0 {vcc-drop}
Vn56 n56 0 {vcc-drop}
Xt56 p56 n56 vcc vcc vcc 0 0 0 vcc 0 termination
Vp57 p57 0 {vcc-drop}
Vn57 n57 0 {vcc-drop}
Xt57 p57 n57 0 vcc vcc 0 0 0 vcc 0 termination
Vp58 p58 0 {vcc-drop}
Vn58 n58 0 {vcc-drop}
Xt58 p58 n58 vcc 0 vcc 0 0 0 vcc 0 termination
Vp59 p59 0 {vcc-drop}
Vn59 n59 0 {vcc-drop}
Xt59 p59 n59 0 0 vcc 0 0 0 vcc 0 termination
Vp60 p60 0 {vcc-drop}
Vn60 n60 0 {vcc-drop}
Xt60 p60 n60 vcc vcc 0 0 0 0 vcc 0 termination
Vp61 p61 0 {vcc-drop}
Vn61 n61 0 {vcc-drop}
Xt61 p61 n61 0 vcc 0 0 0 0 vcc 0 termination
Vp62 p62 0 {vcc-drop}
Vn62 n62 0 {vcc-drop}
Xt62 p62 n62 vcc 0 0 0 0 0 vcc 0 termination
Vp63 p63 0 {vcc-drop}
Vn63 n63 0 {vcc-drop}
Xt63 p63 n63 0 0 0 0 0 0 vcc 0 termination

.control
op
write termination_codes.raw
.endc

.end

SRCMOS rail hold, two-high tree, input held

* CORNER AND BIAS
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param temp=27
.options temp={temp}

* WIDTHS
.param wtree=0.90u
.param wpre=0.50u
.param wkeep=0.15u
.param lkeep=0.25u
.param wdrn=0.45u
.param wdrp=0.90u
.param wfbn=0.30u
.param wfbp=0.30u
.param wload=1.80u

* SUPPLIES AND INPUTS
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vpre vdd pre_src 0
Va a vss {vdd}
Vcn c_n vss {vdd}
Vb b vss 0
Vc c vss 0

* TREE
Xd1 s1 a vss vss sg13_lv_nmos w={wtree} l=0.13u
Xc1 n c_n s1 vss sg13_lv_nmos w={wtree} l=0.13u
Xc2 n c s2 vss sg13_lv_nmos w={wtree} l=0.13u
Xd2 s2 b vss vss sg13_lv_nmos w={wtree} l=0.13u

* PRECHARGE AND KEEPER
* The precharge source is fed through Vpre so its held current can be read.
Xpre n f pre_src vdd sg13_lv_pmos w={wpre} l=0.13u
Xkeep n y vdd vdd sg13_lv_pmos w={wkeep} l={lkeep}

* DRIVE AND FEEDBACK
Xdrn y n vss vss sg13_lv_nmos w={wdrn} l=0.13u
Xdrp y n vdd vdd sg13_lv_pmos w={wdrp} l=0.13u
Xfbn f y vss vss sg13_lv_nmos w={wfbn} l=0.13u
Xfbp f y vdd vdd sg13_lv_pmos w={wfbp} l=0.13u

* END DUMMIES
Xxn1 f vss vss vss sg13_lv_nmos w={wfbn} l=0.13u
Xxn2 y vss vss vss sg13_lv_nmos w={wdrn} l=0.13u
Xxp1 f vdd vdd vdd sg13_lv_pmos w={wfbp} l=0.13u
Xxp2 y vdd vdd vdd sg13_lv_pmos w={wdrp} l=0.13u

* LOAD
Xload vss y vss vss sg13_lv_nmos w={wload} l=0.13u

* HELD STATE
.nodeset v(n)=0 v(y)={vdd} v(f)=0

.control
set num_threads=1
op
let node_fraction = v(n) / v(vdd)
let out_volts = v(y)
let pre_microamps = i(vpre) * 1e6
print node_fraction
print out_volts
print pre_microamps
.endc

.end

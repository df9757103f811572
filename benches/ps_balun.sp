ps_balun: loss in place, input impedance and collector common mode of the power stage baluns alone

* bond wires and package, supply and return
vsup sup 0 {vdd}
lsup sup sup_l 1n
rsup sup_l vdd 0.1
lret gnd ret_l 1n
rret ret_l 0 0.1

* pad decoupling of the top level
xcsup1 vdd sdamp1 cap_cmim w=50u l=50u
xrsup1 sdamp1 sret1 gnd rsil w=4u l=0.6u
lsret1 sret1 gnd 20p
xcsup2 vdd sdamp cap_cmim w=120u l=120u
xrsup2 sdamp sret2 gnd rsil w=2u l=2.2u
lsret2 sret2 gnd 20p

* input balun into the driven emitters
* the emitters are loaded with their driven input read in place, 2.23 ohm and 0.67 pf
* a side at tt with 13 dbm from 50 ohm, because the class-b input sits well above its
* small-signal value
iin gnd p dc 0 ac 0
xi p gnd s_p s_n bazra_ps_ibal
lw_sp s_p e_p 24p
cw_sp e_p gnd 4f
re_p e_p gnd 2.23
ce_p e_p gnd 0.67p
lw_sn s_n e_n 24p
cw_sn e_n gnd 4f
re_n e_n gnd 2.23
ce_n e_n gnd 0.67p

* output balun from a 37 ohm differential source at the collectors into 50 ohm
* the source floats between the collectors, so it does not load the common mode
icd k_n k_p dc 0 ac 0
rsrc k_p k_n 37
icp gnd k_p dc 0 ac 0
icn gnd k_n dc 0 ac 0
ccp k_p gnd 260f ; twelve npn13g2 of nx 10 at 2 v, 21 ff each
ccn k_n gnd 260f
lw_cp k_p c_p 24p
cw_cp c_p gnd 4f
lw_cn k_n c_n 24p
cw_cn c_n gnd 4f
xo c_p c_n vdd out gnd bazra_ps_obal
lw_out out rfout 36p
cw_out rfout gnd 6f
rload rfout gnd 50

.control
* input balun, with the primary impedance in series form
alter iin acmag=1
ac lin 1 24e9 24e9
let pin_i = 0.5*real(v(p))
let pout_i = 0.5*(mag(v(e_p))^2+mag(v(e_n))^2)/2.23
let ps_ibal_loss_db = 10*log10(pin_i/pout_i)
let ps_ibal_rin_ohm = real(v(p))
let ps_ibal_xin_ohm = imag(v(p))
let ps_ibal_balance_db = 20*log10(mag(v(e_p))/mag(v(e_n)))
echo "ps_ibal_loss_db = $&ps_ibal_loss_db"
echo "ps_ibal_rin_ohm = $&ps_ibal_rin_ohm"
echo "ps_ibal_xin_ohm = $&ps_ibal_xin_ohm"
echo "ps_ibal_balance_db = $&ps_ibal_balance_db"

* output balun
alter iin acmag=0
alter icd acmag=1
ac lin 1 24e9 24e9
let vd = v(k_p)-v(k_n)
let pin_o = 0.5*real(vd*conj(1-vd/37))
let pout_o = 0.5*mag(v(rfout))^2/50
let ps_obal_loss_db = 10*log10(pin_o/pout_o)
let zo = vd/(1-vd/37)
let ps_obal_rin_ohm = real(zo)
let ps_obal_xin_ohm = imag(zo)
echo "ps_obal_loss_db = $&ps_obal_loss_db"
echo "ps_obal_rin_ohm = $&ps_obal_rin_ohm"
echo "ps_obal_xin_ohm = $&ps_obal_xin_ohm"

* collector common mode
alter icd acmag=0
alter icp acmag=1
alter icn acmag=1
ac lin 1 48e9 48e9
let ps_obal_zcm48_ohm = mag(v(k_p))
echo "ps_obal_zcm48_ohm = $&ps_obal_zcm48_ohm"
.endc
.end

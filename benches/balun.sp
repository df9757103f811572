balun: winding q, loss in place and collector common mode of the two baluns alone
* q is read at 1 ghz, where the tuning and end capacitances barely load a winding, and
* scaled to 24 ghz, because the winding resistance does not change with frequency

* windings on an ideal supply
vq vq 0 {vdd}
xqi1 pi1 vq sp1 sn1 0 bazra_ibal
iqi1 0 pi1 dc 0 ac 0
xqi2 pi2 vq sp2 sn2 0 bazra_ibal
iqi2 sn2 sp2 dc 0 ac 0
xqo1 cp1 cn1 vq out1 0 bazra_obal
iqo1 cn1 cp1 dc 0 ac 0
xqo2 cp2 cn2 vq out2 0 bazra_obal
iqo2 0 out2 dc 0 ac 0

* bond wires and package, supply and return
vsup sup 0 {vdd}
lsup sup sup_l 1n
rsup sup_l vdd 0.1
lret gnd ret_l 1n
rret ret_l 0 0.1

* pad decoupling of the top level
xcsup1 vdd sret1 cap_cmim w=50u l=50u
lsret1 sret1 gnd 20p
xcsup2 vdd sdamp cap_cmim w=120u l=120u
xrsup2 sdamp sret2 gnd rsil w=2u l=1.4u
lsret2 sret2 gnd 20p

* interstage balun from the driver into the cb emitters
* the emitter input is 6.6 ohm a side at tt in the high range, read in place
idrv gnd p dc 0 ac 0
cdrv p gnd 29f
xi p vdd s_p s_n gnd bazra_ibal
lw_sp s_p e_p 24p
cw_sp e_p gnd 4f
re_p e_p gnd 6.6
lw_sn s_n e_n 24p
cw_sn e_n gnd 4f
re_n e_n gnd 6.6

* output balun from a 100 ohm differential source into 50 ohm
* the source resistance floats between the collectors, so it does not load the common mode
icd c_n c_p dc 0 ac 0
rsrc c_p c_n 100
icp gnd c_p dc 0 ac 0
icn gnd c_n dc 0 ac 0
ccp c_p gnd 46f ; cb collectors and their wires, read in place
ccn c_n gnd 46f
xo c_p c_n vdd out gnd bazra_obal
lw_out out rfout 36p
cw_out rfout gnd 6f
rload rfout gnd 50

.control
alter iqi1 acmag=1
alter iqi2 acmag=1
alter iqo1 acmag=1
alter iqo2 acmag=1
ac lin 1 1e9 1e9
let q_ibal_primary = 24*imag(v(pi1)-v(vq))/real(v(pi1)-v(vq))
let q_ibal_secondary = 24*imag(v(sp2)-v(sn2))/real(v(sp2)-v(sn2))
let q_obal_primary = 24*imag(v(cp1)-v(cn1))/real(v(cp1)-v(cn1))
let q_obal_secondary = 24*imag(v(out2))/real(v(out2))
echo "q_ibal_primary = $&q_ibal_primary"
echo "q_ibal_secondary = $&q_ibal_secondary"
echo "q_obal_primary = $&q_obal_primary"
echo "q_obal_secondary = $&q_obal_secondary"

alter idrv acmag=1
ac lin 1 24e9 24e9
let pin_i = 0.5*real(v(p))
let pout_i = 0.5*(mag(v(e_p))^2+mag(v(e_n))^2)/6.6
let ibal_loss_db = 10*log10(pin_i/pout_i)
let ibal_rin_ohm = 1/real(1/v(p))
let ibal_xin_ohm = -1/imag(1/v(p))
let ibal_balance_db = 20*log10(mag(v(e_p))/mag(v(e_n)))
echo "ibal_loss_db = $&ibal_loss_db"
echo "ibal_rin_ohm = $&ibal_rin_ohm"
echo "ibal_xin_ohm = $&ibal_xin_ohm"
echo "ibal_balance_db = $&ibal_balance_db"

alter idrv acmag=0
alter icd acmag=1
ac lin 1 24e9 24e9
let vd = v(c_p)-v(c_n)
let pin_o = 0.5*real(vd*conj(1-vd/100))
let pout_o = 0.5*mag(v(rfout))^2/50
let obal_loss_db = 10*log10(pin_o/pout_o)
let obal_transducer_db = 10*log10(100/8/pout_o)
let zo = vd/(1-vd/100)
let obal_rin_ohm = 1/real(1/zo)
let obal_xin_ohm = -1/imag(1/zo)
echo "obal_loss_db = $&obal_loss_db"
echo "obal_transducer_db = $&obal_transducer_db"
echo "obal_rin_ohm = $&obal_rin_ohm"
echo "obal_xin_ohm = $&obal_xin_ohm"

alter icd acmag=0
alter icp acmag=1
alter icn acmag=1
ac lin 1 48e9 48e9
let obal_zcm48_ohm = mag(v(c_p))
echo "obal_zcm48_ohm = $&obal_zcm48_ohm"
.endc
.end

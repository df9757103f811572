balun: winding q and insertion loss of the two baluns alone at 24 ghz
* q is read at 1 ghz, where the tuning and end capacitances barely load the winding, and
* scaled to 24 ghz, because the winding resistance is constant

vsup vdd 0 {vdd}

* windings alone
xqi1 pi1 vdd sp1 sn1 0 bazra_ibal
iqi1 0 pi1 dc 0 ac 1
xqi2 pi2 vdd sp2 sn2 0 bazra_ibal
iqi2 sn2 sp2 dc 0 ac 1
xqo1 cp1 cn1 vdd out1 0 bazra_obal
iqo1 cn1 cp1 dc 0 ac 1
xqo2 cp2 cn2 vdd out2 0 bazra_obal
iqo2 0 out2 dc 0 ac 1

* output balun between 100 ohm differential and 50 ohm
xlo cp3 cn3 vdd out3 0 bazra_obal
ilo_p 0 cp3 dc 0 ac 0.5
ilo_n cn3 0 dc 0 ac 0.5
rlo_p cp3 vdd 100k
rlo_n cn3 vdd 100k
rlo out3 0 50

.control
ac lin 1 1e9 1e9
let q_ibal_primary = 24*imag(v(pi1)-v(vdd))/real(v(pi1)-v(vdd))
let q_ibal_secondary = 24*imag(v(sp2)-v(sn2))/real(v(sp2)-v(sn2))
let q_obal_primary = 24*imag(v(cp1)-v(cn1))/real(v(cp1)-v(cn1))
let q_obal_secondary = 24*imag(v(out2))/real(v(out2))
echo "q_ibal_primary = $&q_ibal_primary"
echo "q_ibal_secondary = $&q_ibal_secondary"
echo "q_obal_primary = $&q_obal_primary"
echo "q_obal_secondary = $&q_obal_secondary"

ac lin 1 24e9 24e9
let zo = 2*(v(cp3)-v(cn3))
let pin_o = 0.25*real(v(cp3)-v(cn3))
let pout_o = 0.5*mag(v(out3))^2/50
let obal_loss_db = 10*log10(pin_o/pout_o)
let obal_rin_ohm = real(zo)
let obal_xin_ohm = imag(zo)
echo "obal_loss_db = $&obal_loss_db"
echo "obal_rin_ohm = $&obal_rin_ohm"
echo "obal_xin_ohm = $&obal_xin_ohm"
.endc
.end

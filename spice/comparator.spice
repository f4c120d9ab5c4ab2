* caudal-cycle comparator: preamplifier with input offset storage on CO3, then the latch

* transmission gate
.subckt cmp_tg A B EN ENB VDD VSS wn=20u wp=20u ng=2
XMN A EN B VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} m=1
XMP A ENB B VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} m=1
.ends cmp_tg

* switched front end: CO3, its switches and the output reset
.subckt cmp_front VDD VSS VCM INP INN GP GN OP ON AZ AZB SCM SCMB CON CONB RST RSTB
* outer plates: VCM in cycle 0, the residue in t1
* At 1.08 V and -40 C a 4u gate is about 46 kOhm at mid-rail. With 20u here and 10u in the auto-zero
* switch, a full-scale residue left on CO3 moves the threshold by less than 10 uV after one cycle.
XSCMP PP VCM SCM SCMB VDD VSS cmp_tg wn=20u wp=20u ng=2
XSCMN PN VCM SCM SCMB VDD VSS cmp_tg wn=20u wp=20u ng=2
XCONP PP INP CON CONB VDD VSS cmp_tg wn=20u wp=20u ng=2
XCONN PN INN CON CONB VDD VSS cmp_tg wn=20u wp=20u ng=2

* CO3, top plate on the gate
XC3P GP PP cap_cmim w=18.2u l=18.2u m=2
XC3N GN PN cap_cmim w=18.2u l=18.2u m=2

* auto-zero: output to own gate
* The switch resistance and the output load make a pole in the auto-zero loop, and the charge
* mismatch of these switches is most of the residual offset: 10u is the balance. No dummies, because
* the charge they cancel is common mode while their own mismatch adds offset.
XAZP OP GP AZ AZB VDD VSS cmp_tg wn=10u wp=10u ng=2
XAZN ON GN AZ AZB VDD VSS cmp_tg wn=10u wp=10u ng=2

* output reset
XRST OP ON RST RSTB VDD VSS cmp_tg wn=4u wp=4u ng=1

* wire loads
XWGP GP VSS cparasitic c=5f
XWGN GN VSS cparasitic c=5f
XWPP PP VSS cparasitic c=5f
XWPN PN VSS cparasitic c=5f
XWOP OP VSS cparasitic c=5f
XWON ON VSS cparasitic c=5f
.ends cmp_front

.subckt comparator VDD VSS VCM INP INN IB AZ AZB SCM SCMB CON CONB RST RSTB LAT Q QB
XPRE VDD VSS GP GN OP ON VCM IB preamp
XFE VDD VSS VCM INP INN GP GN OP ON AZ AZB SCM SCMB CON CONB RST RSTB cmp_front
* The preamplifier inverts, so the latch takes ON as its plus input and Q is high for a positive residue.
XLAT VDD VSS ON OP LAT Q QB latch
.ends comparator

* caudal-cycle comparator: preamplifier with input offset storage on CO3, then the latch

* transmission gate
.subckt cmp_tg A B EN ENB VDD VSS wn=20u wp=20u ng=2
XMN A EN B VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} m=1
XMP A ENB B VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} m=1
.ends cmp_tg

* switched front end: CO3, its switches and the output reset
.subckt cmp_front VDD VSS VCM INP INN GP GN OP ON AZ AZB SCM SCMB IDLE IDLEB CON CONB RST RSTB
* outer plates: the residue in t1, VCM whenever the comparator neither senses nor latches
* The gates carry a residue only while the plates do, because the gate current of the conducting
* input device grows fast with its gate voltage and would move the stored offset toward the
* residues. At 1.08 V and -40 C a 4u gate is about 46 kOhm at mid-rail, so these are 20u.
XSCMP PP VCM IDLE IDLEB VDD VSS cmp_tg wn=20u wp=20u ng=2
XSCMN PN VCM IDLE IDLEB VDD VSS cmp_tg wn=20u wp=20u ng=2
XCONP PP INP CON CONB VDD VSS cmp_tg wn=20u wp=20u ng=2
XCONN PN INN CON CONB VDD VSS cmp_tg wn=20u wp=20u ng=2

* CO3, top plate on the gate
XC3P GP PP cap_cmim w=18.2u l=18.2u m=2
XC3N GN PN cap_cmim w=18.2u l=18.2u m=2

* auto-zero: output to own gate through two switches in series
* Between decisions the outputs sit at the rails, where an off switch leaks about 30 nA at ff and
* 105 C. The middle node is held at VCM from the end of auto-zero, so the switch on the gate only
* ever sees mid-rail. That switch sets the injected charge and stays 10u, without dummies,
* because the charge they cancel is common mode while their own mismatch adds offset. The output
* switch is 20u to keep the auto-zero loop's pole near where one 10u switch had it.
XAZP OP MP AZ AZB VDD VSS cmp_tg wn=20u wp=20u ng=2
XAZN ON MN AZ AZB VDD VSS cmp_tg wn=20u wp=20u ng=2
XAZGP MP GP AZ AZB VDD VSS cmp_tg wn=10u wp=10u ng=2
XAZGN MN GN AZ AZB VDD VSS cmp_tg wn=10u wp=10u ng=2

* middle nodes to VCM while SCM is open, which is after the auto-zero switches have opened
XAZMP MP VCM SCMB SCM VDD VSS cmp_tg wn=2u wp=2u ng=1
XAZMN MN VCM SCMB SCM VDD VSS cmp_tg wn=2u wp=2u ng=1

* output reset
XRST OP ON RST RSTB VDD VSS cmp_tg wn=4u wp=4u ng=1

* wire loads
XWGP GP VSS cparasitic c=5f
XWGN GN VSS cparasitic c=5f
XWPP PP VSS cparasitic c=5f
XWPN PN VSS cparasitic c=5f
XWOP OP VSS cparasitic c=5f
XWON ON VSS cparasitic c=5f
XWMP MP VSS cparasitic c=2f
XWMN MN VSS cparasitic c=2f
.ends cmp_front

.subckt comparator VDD VSS VCM INP INN IB AZ AZB SCM SCMB IDLE IDLEB CON CONB RST RSTB LAT Q QB
XPRE VDD VSS GP GN OP ON VCM IB preamp
XFE VDD VSS VCM INP INN GP GN OP ON AZ AZB SCM SCMB IDLE IDLEB CON CONB RST RSTB cmp_front
* The preamplifier inverts, so the latch takes ON as its plus input and Q is high for a positive residue.
XLAT VDD VSS ON OP LAT Q QB latch
.ends comparator

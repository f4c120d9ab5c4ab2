* caudal-cycle preamp: auto-zero loop and common-mode loop gains by AC analysis

.include ../spice/comparator.spice
.include bias_feed.spice

* supplies, references and the residue held at VCM
Vvdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50
Xbias vdd 0 vcm ib vcmi bias_pre
Vin in_src 0 {vcm}
Rinp in_src inp {rsrc}
Rinn in_src inn {rsrc}

* switch gates at their cycle 0 levels
Vaz az_src 0 {vdd}
Raz az_src az 50
Vazb azb_src 0 0
Razb azb_src azb 50
Vscm scm_src 0 {vdd}
Rscm scm_src scm 50
Vscmb scmb_src 0 0
Rscmb scmb_src scmb 50
Vidle idle_src 0 {vdd}
Ridle idle_src idle 50
Vidleb idleb_src 0 0
Ridleb idleb_src idleb 50
Vcon con_src 0 0
Rcon con_src con 50
Vconb conb_src 0 {vdd}
Rconb conb_src conb 50
Vrst rst_src 0 0
Rrst rst_src rst 50
Vrstb rstb_src 0 {vdd}
Rrstb rstb_src rstb 50
Vlat lat_src 0 0
Rlat lat_src lat 50

* the comparator, opened at the preamp gates
Xpre vdd 0 pinp pinn op on vcm ib preamp
Xfe vdd 0 vcm inp inn gp gn op on az azb scm scmb idle idleb con conb rst rstb cmp_front
Xlat vdd 0 on op lat q qb latch

* sequencer inputs on Q and QB
XMqn qi q 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMqp qi q vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMbn qbi qb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMbp qbi qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* differential loop: voltage and current injection at the gates (Tian)
Vzp pinp gp dc 0 ac 1
Vzn pinn gn dc 0 ac 1 180
Izp 0 gp dc 0 ac 0
Izn 0 gn dc 0 ac 0 180

* common-mode loop: current into the outputs, loop opened by shorting the CMFB node (Blackman)
Icp 0 op dc 0 ac 0
Icn 0 on dc 0 ac 0
Cbreak xpre.cmc vdd 1e-18

* During the amplify phase the gates float on CO3. The operating point still needs them at their
* stored level, so they are held there through 1 GH, which is open at every frequency of interest.
Rholdp gp holdp 1e15
Rholdn gn holdn 1e15
Lholdp holdp holdp_src 1e9
Lholdn holdn holdn_src 1e9
Vholdp holdp_src 0 0
Vholdn holdn_src 0 0

.control
set num_threads=1
op
set vgp = "$&v(gp)"
set vgn = "$&v(gn)"
set vsup = "$&v(vdd)"

* auto-zero loop
ac dec 20 1e3 1e10
alter @Vzp[acmag]=0
alter @Vzn[acmag]=0
alter @Izp[acmag]=1
alter @Izn[acmag]=1
ac dec 20 1e3 1e10
let tv = -(ac1.v(gp)-ac1.v(gn))/(ac1.v(pinp)-ac1.v(pinn))
let iy = -(ac2.i(vzp)-ac2.i(vzn))
let ti = (2-iy)/iy
let tdm = (tv*ti-1)/(tv+ti+2)
let dm_db = db(tdm)
let dm_deg = 180/pi*cph(tdm)
meas ac dm_dc_db find dm_db at=1e3
meas ac dm_ugf when dm_db=0
meas ac dm_phase find dm_deg at=dm_ugf
let pm_dm_deg = 180+dm_phase
let dm_ugf_mhz = dm_ugf/1e6
print dm_dc_db dm_ugf_mhz pm_dm_deg

* common-mode loop in auto-zero
alter @Izp[acmag]=0
alter @Izn[acmag]=0
alter @Icp[acmag]=1
alter @Icn[acmag]=1
ac dec 20 1e3 1e10
alter Cbreak 1
ac dec 20 1e3 1e10
let tcz = (ac4.v(op)+ac4.v(on))/(ac3.v(op)+ac3.v(on)) - 1
let cz_db = db(tcz)
let cz_deg = 180/pi*cph(tcz)
meas ac cz_ugf when cz_db=0
meas ac cz_phase find cz_deg at=cz_ugf
let pm_cm_deg = 180+cz_phase
let cz_ugf_mhz = cz_ugf/1e6
print cz_ugf_mhz pm_cm_deg

* common-mode loop while amplifying: outer plates on the residue, gates held
alter Cbreak 1e-18
alter @Vaz[dc]=0
alter @Vazb[dc]=$vsup
alter @Vscm[dc]=0
alter @Vscmb[dc]=$vsup
alter @Vcon[dc]=$vsup
alter @Vconb[dc]=0
alter @Vholdp[dc]=$vgp
alter @Vholdn[dc]=$vgn
alter Rholdp 1e-3
alter Rholdn 1e-3
ac dec 20 1e3 1e10
alter Cbreak 1
ac dec 20 1e3 1e10
let tca = (ac6.v(op)+ac6.v(on))/(ac5.v(op)+ac5.v(on)) - 1
let ca_db = db(tca)
let ca_deg = 180/pi*cph(tca)
meas ac ca_ugf when ca_db=0
meas ac ca_phase find ca_deg at=ca_ugf
let pm_cm_deg = 180+ca_phase
let ca_ugf_mhz = ca_ugf/1e6
print ca_ugf_mhz pm_cm_deg
.endc
.end

* mixer_quad: switch on-resistance at the calibrated gate drive

.param vdd=1.8
* Mean overdrive of the calibrated LO over the replica threshold, VCM of the RF tap
.param overdrive=0.34 vcm=0.3 vds=10m

vdd vdd 0 {vdd}
vcm cm 0 {vcm}

* Threshold from a diode of 15 switch fingers at 20 uA, as in the bias block
iref vdd replica 20u
xreplica replica replica cm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=15 ad=4.4 as=4.4 pd=34 ps=34

* VG at the replica plus the overdrive; the LO plates sit still at VCM
vdrive vg replica dc {overdrive}
vlop lop cm dc 0
vlon lon cm dc 0

* RF and IF held near VCM, 10 mV across two switches at a time
vrfp rfp cm dc {vds}
vrfn rfn cm dc 0
vifp ifp cm dc 0
vifn ifn cm dc {vds}

xdut rfp rfn ifp ifn lop lon vg 0 mixer_quad

.control
set num_threads=1

* Measure sw_pp and sw_nn with IFN raised
op
let vds = v(rfp) - v(cm)
let ron = vds / abs(i(vifp))
set ron_pp = $&ron
let ron = vds / abs(i(vifn))
set ron_nn = $&ron
set vds = $&vds
let replica_v = v(replica) - v(cm)
print replica_v

* Measure sw_pn and sw_np with IFP raised
alter vifn dc = 0
alter vifp dc = $vds
op
let ron_pn = $vds / abs(i(vifn))
let ron_np = $vds / abs(i(vifp))

* Print the worst of the four switches
let ron_ohm = max(max($ron_pp, $ron_nn), max(ron_pn, ron_np))
print ron_ohm
.endc
.end

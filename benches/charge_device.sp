surslice peak detector charge device at both ends of its range
* ---------------------------------------------------------------------------
* charge_device.sp  charge device on and off currents
* ---------------------------------------------------------------------------
* The device is XMCH of surslice_peak, alone, with its bulk on its source. on_ua
* counts at ss (-40 C) and off_na at ff (85 C); both are printed at every corner.
* The length sweep below is per micron of width at 10 um, where the narrow-width
* shift has died out, and each name ends in the length in nm.

.param wch=60 lnm=500

* drain ramp, gate and source
VS    S  0 1.45
VG    G  0 0.65
VD    D  0 1.3
XMCH  D  G  S  S sky130_fd_pr__pfet_01v8_lvt w={wch} l={lnm*1e-3} ad={0.29*wch} as={0.29*wch}
+     pd={2*wch+0.58} ps={2*wch+0.58}

.control
set ngbehavior=hsa

* on, V_SG = 0.8 V
alter VS dc=1.45
alter VG dc=0.65
dc VD 1.05 1.30 0.01
let on_ua = 1e6*vecmin(i(vd))
print on_ua

* off, V_SG = -0.15 V
alter VS dc=1.47
alter VG dc=1.62
dc VD 1.07 1.32 0.01
let off_na = 1e9*vecmax(i(vd))
print off_na

* length sweep
alterparam wch=10
foreach len 500 1000 2000 4000
  alterparam lnm=$len
  reset
  alter VS dc=1.45
  alter VG dc=0.65
  dc VD 1.05 1.30 0.01
  let on_ua_per_um = 1e5*vecmin(i(vd))
  echo "on_ua_per_um_l$len = $&on_ua_per_um"
  alter VS dc=1.47
  alter VG dc=1.62
  dc VD 1.07 1.32 0.01
  let off_pa_per_um = 1e11*vecmax(i(vd))
  echo "off_pa_per_um_l$len = $&off_pa_per_um"
end
.endc
.end

* hv device drive at ss, hot and cold, for the second review's case 3
* Run beside a copy of the kit's ngspice .spiceinit, with PDK=ihp-sg13g2: ngspice -b cold_ss_hv.sp
.lib cornerMOShv.lib mos_ss
XN nd ng 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
VND nd 0 3.15
VNG ng 0 0
XP pd pg ps ps sg13_hv_pmos w=1u l=0.4u ng=1
VPS ps 0 3.15
VPD pd 0 0
VPG pg 0 0
.control
foreach temp 125 -40
  option temp=$temp
  op
  let pmos_ua = i(VPD) * 1e6
  set pmos = "$&pmos_ua"
  dc VNG 0 1.5 0.002
  let id = -i(VND)
  meas dc vth when id=100n
  meas dc ion find id when v(ng)=1.026
  let nmos_ua = ion * 1e6
  echo "temp $temp C: nmos_vth_v = $&vth nmos_ua_at_1v026 = $&nmos_ua pmos_ua_at_3v15 = $pmos"
end
.endc
.end

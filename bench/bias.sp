* sanderling bias testbench, DAC and mirror at codes 0, 32 and 63
.include ../circuit/sanderling_dac.spice
.include ../circuit/sanderling_mirror.spice

* starver geometry and mirror_ratio from sizing/result.txt
.param starve_wp = 9u
.param starve_wn = 3u
.param starve_l = 0.5u
.param mirror_ratio = 6
.param iref = 20u
.param ten = 20n

* SUPPLIES
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
VEN en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
REN en_src en 50

* BIAS CHAINS
.subckt chain vdd en b5 b4 b3 b2 b1 b0 iout vbp vbn half
IREF vdd iref {iref}
XDAC vdd 0 en iref b5 b4 b3 b2 b1 b0 iout sanderling_dac
VIOUT iin iout 0
XMIR vdd 0 en iin vbp vbn sanderling_mirror
* Starver drains are held at VDD/2, the middle of their swing in the ring.
XSP dp vbp vdd vdd sg13_lv_pmos w={starve_wp} l={starve_l}
VSP dp half 0
XSN dn vbn 0 0 sg13_lv_nmos w={starve_wn} l={starve_l}
VSN half dn 0
.ends chain

* sizing figures as node voltages for the control block
VREFUNITS refunits 0 {dac_ref_units}
VBASEUNITS baseunits 0 {dac_base_units}
VRATIO ratio 0 {mirror_ratio}

VLO lo 0 0
VHI hi 0 {vdd}
X0 vdd en lo lo lo lo lo lo iout0 vbp0 vbn0 half chain
X32 vdd en hi lo lo lo lo lo iout32 vbp32 vbn32 half chain
X63 vdd en hi hi hi hi hi hi iout63 vbp63 vbn63 half chain

.options method=gear reltol=1e-4
.tran 0.1n 400n

.control
set num_threads=1
save v(refunits) v(baseunits) v(ratio) v(iout0) v(iout32) v(iout63) i(v.x0.viout) i(v.x32.viout) i(v.x63.viout) i(v.x0.vsp) i(v.x32.vsp) i(v.x63.vsp) i(v.x0.vsn) i(v.x32.vsn) i(v.x63.vsn) v(vbp0) v(vbn0)
run

meas tran ratio find v(ratio) at=1n
meas tran ref_units find v(refunits) at=1n
meas tran base_units find v(baseunits) at=1n
foreach code 0 32 63
  let iout = i(v.x{$code}.viout)
  let isp = i(v.x{$code}.vsp)
  let isn = i(v.x{$code}.vsn)
  let vout = v(iout{$code})
  meas tran iout_fin avg iout from=380n to=400n
  meas tran isp_fin avg isp from=380n to=400n
  meas tran isn_fin avg isn from=380n to=400n
  meas tran vout_fin avg vout from=380n to=400n
  let expect = ($code + base_units) * 20e-6 / ref_units
  let iout_err = 100 * (iout_fin / expect - 1)
  let perr = 100 * (isp_fin / (ratio * iout_fin) - 1)
  let nerr = 100 * (isn_fin / (ratio * iout_fin) - 1)
  let devp = abs(isp / isp_fin - 1)
  let devn = abs(isn / isn_fin - 1)
  meas tran tp when devp=0.01 cross=last
  meas tran tn when devn=0.01 cross=last
  let settle = (max(tp, tn) - 20n) * 1e9
  let iout_ua = iout_fin * 1e6
  let isp_ua = isp_fin * 1e6
  let isn_ua = isn_fin * 1e6
  echo "iout_ua_$code = $&iout_ua"
  echo "iout_err_pct_$code = $&iout_err"
  echo "istarve_p_ua_$code = $&isp_ua"
  echo "istarve_n_ua_$code = $&isn_ua"
  echo "viout_v_$code = $&vout_fin"
  echo "ratio_err_p_pct_$code = $&perr"
  echo "ratio_err_n_pct_$code = $&nerr"
  echo "settle_ns_$code = $&settle"
end
.endc
.end

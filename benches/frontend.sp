* frontend testbench
*-----------------------------------------------------------------------------
* frontend.sp                  Transimpedance, bandwidth and noise per code
*-----------------------------------------------------------------------------

.include $ROOT/build/bench/params.spice

*=============================================================================
* Front end
*=============================================================================
xfe     inp   inn   outp  outn  b0  b1  b2  b3  ibias  vdd  0  rx_frontend

*=============================================================================
* Supply, bias and load
*=============================================================================
vdd     vdd   0      {vdd}
iref    vdd   ibias  {ibias}
cloadp  outp  0      {cload}
cloadn  outn  0      {cload}

*=============================================================================
* Photodiode
*=============================================================================
* The cathode is on inp, so the mean photocurrent is drawn out of inp.
cpd     inp   0      {cpd}
ipd     inp   0      dc 0  ac 1

*=============================================================================
* Gain code
*=============================================================================
* The bit sources are set for each code in the control block.
vb0     b0    0      dc 0
vb1     b1    0      dc 0
vb2     b2    0      dc 0
vb3     b3    0      dc 0

.options reltol=1e-5

*=============================================================================
* Measurements
*=============================================================================
.control
.include $ROOT/build/bench/codes.inc
.include $ROOT/build/bench/frequencies.inc

* Vectors made before the first analysis live in the constants plot, so the
* previous code's transimpedance survives the plots of later analyses.
let step_prev_db = 0
let level = @vdd[dc]

* each pass steps all 16 codes, without and with the mean photocurrent
foreach mean 0 1
  let code = 0
  while code < 16
    alter vb0 dc = level * bit0_code[code]
    alter vb1 dc = level * bit1_code[code]
    alter vb2 dc = level * bit2_code[code]
    alter vb3 dc = level * bit3_code[code]
    if $mean eq 1
      alter ipd dc = ipd_code[code]
    else
      alter ipd dc = 0
    end

    * operating point
    op
    let idd_ma    = -i(vdd) * 1e3
    let out_cm_v  = (v(outp) + v(outn)) / 2
    print idd_ma out_cm_v

    * transimpedance and bandwidth
    ac dec 20 100k 20g
    set frontend_ac = $curplot
    let meas_zt = v(outp) - v(outn)
.include $ROOT/benches/measure/bandwidth.inc
    let zt_dbohm = zt_db
    let bw_mhz   = bw / 1e6
    print zt_dbohm bw_mhz
    if code gt 0
.include $ROOT/benches/measure/gain_step.inc
      let gain_step_db = step_db
      print gain_step_db
    end
    let step_prev_db = zt_db
    if code eq 15
      let zt_top_dbohm = zt_db
      print zt_top_dbohm
    end

    * input noise
    noise v(outp, outn) ipd dec 20 $&f_low $&f_high
    set noise_plot = $curplot
    setplot $frontend_ac
.include $ROOT/benches/measure/noise.inc
    let noise_ua = noise_in * 1e6
    print noise_ua

    let code = code + 1
  end
end
.endc

.end

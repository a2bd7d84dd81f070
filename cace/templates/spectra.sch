v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spectra: transimpedance, input noise and supply gain spectra at every code} 40 -760 0 0 0.4 0.4 {}
T {The circuit of the frontend sign-off bench, without mean photocurrent. Each run steps the 16 codes and runs the
transimpedance, the noise and the supply AC on one grid (dec 20 1k 10g), and writes a row a code and frequency:
code, frequency (Hz), zt (dBOhm), zt phase (deg), input noise density (A/sqrt(Hz)), supply to output gain (dB).} 40 -720 0 0 0.25 0.25 {}
C {rx_frontend.sym} 560 -400 0 0 {name=xfe}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 660 -420 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 660 -440 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} 460 -360 0 0 {name=l7 lab=b1}
C {devices/lab_pin.sym} 460 -340 0 0 {name=l8 lab=b2}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l9 lab=b3}
C {devices/lab_pin.sym} 560 -480 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 560 -280 0 0 {name=l11 lab=0}
C {devices/vsource.sym} 100 -400 0 0 {name=vdd value="dc \{vdd\}"}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l13 lab=0}
C {devices/isource.sym} 200 -400 0 0 {name=iref value="\{ibias\}"}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l15 lab=ibias}
C {devices/capa.sym} 760 -400 0 0 {name=cloadp value="\{cload\}"}
C {devices/lab_pin.sym} 760 -430 0 0 {name=l16 lab=outp}
C {devices/lab_pin.sym} 760 -370 0 0 {name=l17 lab=0}
C {devices/capa.sym} 860 -400 0 0 {name=cloadn value="\{cload\}"}
C {devices/lab_pin.sym} 860 -430 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 860 -370 0 0 {name=l19 lab=0}
C {devices/capa.sym} 300 -200 0 0 {name=cpd value="\{cpd\}"}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l20 lab=inp}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l21 lab=0}
C {devices/isource.sym} 400 -200 0 0 {name=ipd value="dc 0 ac 1"}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l23 lab=0}
C {devices/vsource.sym} 500 -200 0 0 {name=vb0 value="dc 0"}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l24 lab=b0}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l25 lab=0}
C {devices/vsource.sym} 580 -200 0 0 {name=vb1 value="dc 0"}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 580 -170 0 0 {name=l27 lab=0}
C {devices/vsource.sym} 660 -200 0 0 {name=vb2 value="dc 0"}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l28 lab=b2}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l29 lab=0}
C {devices/vsource.sym} 740 -200 0 0 {name=vb3 value="dc 0"}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l30 lab=b3}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l31 lab=0}
C {devices/code_shown.sym} 1000 -740 0 0 {name=control only_toplevel=false value="
.include CACE\{root\}/build/datasheet/corners/CACE\{corner\}.spice
.include CACE\{root\}/build/datasheet/cells/CACE\{cells\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/build/bench/params.spice
.option seed=CACE\{iterations\}
.options reltol=1e-5

.control
.include CACE\{root\}/build/bench/codes.inc

* made before the first analysis, so that they live in the constants plot
* and the spectra of a code survive its later analyses
let spectrum_f = 0
let spectrum_zt_db = 0
let spectrum_zt_deg = 0
let spectrum_noise = 0
let spectrum_supply_db = 0
let noise_f = 0
let row = 0
let row_f = 0
let row_zt_db = 0
let row_zt_deg = 0
let row_noise = 0
let row_supply_db = 0
let grid_ok = 0
let spectra_failed = 0
let f_check = 1e6
let level = @vdd[dc]

let code = 0
while code < 16
  alter vb0 dc = level * bit0_code[code]
  alter vb1 dc = level * bit1_code[code]
  alter vb2 dc = level * bit2_code[code]
  alter vb3 dc = level * bit3_code[code]

  * Old plots are dropped and the spectra cleared before each analysis, so
  * that one which fails leaves a short vector and not the last code's data.
  let spectrum_f = 0
  let spectrum_zt_db = 0
  let spectrum_zt_deg = 0
  let spectrum_noise = 0
  let spectrum_supply_db = 0
  let noise_f = 0

  * transimpedance
  destroy all
  ac dec 20 1k 10g
  let spectrum_f = real(frequency)
  let spectrum_zt_db = db(v(outp) - v(outn))
  let spectrum_zt_deg = cph(v(outp) - v(outn)) * 180 / pi

  * input noise, from the spectrum plot made before the integrated one
  destroy all
  noise v(outp, outn) ipd dec 20 1k 10g
  setplot previous
  let spectrum_noise = inoise_spectrum
  let noise_f = real(frequency)

  * supply, with the photocurrent source off
  alter ipd acmag = 0
  alter vdd acmag = 1
  destroy all
  ac dec 20 1k 10g
  alter vdd acmag = 0
  alter ipd acmag = 1
  let spectrum_supply_db = db((v(outp) - v(outn)) / v(vdd))

  * one grid for the three analyses, holding 1 MHz
  let grid_ok = 0
  if (length(spectrum_f) gt 1) and (length(noise_f) eq length(spectrum_f))
    if (length(spectrum_noise) eq length(spectrum_f)) and (length(spectrum_supply_db) eq length(spectrum_f))
      if vecmax(abs(noise_f / spectrum_f - 1)) lt 1e-9
        if vecmax(abs(real(frequency) / spectrum_f - 1)) lt 1e-9
          if vecmin(abs(spectrum_f / f_check - 1)) lt 1e-9
            let grid_ok = 1
          end
        end
      end
    end
  end

  * one row a frequency
  if grid_ok
    let row = 0
    while row < length(spectrum_f)
      let row_f = spectrum_f[row]
      let row_zt_db = spectrum_zt_db[row]
      let row_zt_deg = spectrum_zt_deg[row]
      let row_noise = spectrum_noise[row]
      let row_supply_db = spectrum_supply_db[row]
      echo $&code $&row_f $&row_zt_db $&row_zt_deg $&row_noise $&row_supply_db >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      let row = row + 1
    end
  else
    echo spectra: an analysis of code $&code failed or its grid differs or misses 1 MHz so no rows are written
    let spectra_failed = 1
  end

  let code = code + 1
end

* A failed code refers to a missing vector, so that ngspice reports an error.
if spectra_failed
  let spectra_failed = spectra_not_measured
end
.endc
"}

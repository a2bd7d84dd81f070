* -----------------------------------------------------------------------------
* bandwidth.inc                  -3 dB bandwidth from the value at f_zt
* -----------------------------------------------------------------------------

* Every check is written as the condition that passes, because ngspice takes
* the else branch when a condition refers to a missing vector.

unlet zt_ref zt_db bw

* response on the grid
let bw_f     = real(frequency)
let bw_n     = length(frequency)
let bw_index = vector(bw_n)
let bw_ok    = 0
if length(meas_zt) eq bw_n
  if (vecmin(mag(meas_zt)) gt 0) and (vecmax(mag(meas_zt)) lt 1e300)
    let bw_ok = 1
  end
end
if bw_ok eq 0
  echo "bandwidth: meas_zt is missing, off the frequency grid, zero or infinite"
end

* reference frequency
if bw_ok
  let bw_ok = 0
  if length(f_zt) eq 1
    if (f_zt gt 0) and (f_zt lt 1e300)
      let bw_ref_hz = f_zt
      let bw_ok     = 1
    end
  end
  if bw_ok eq 0
    echo "bandwidth: f_zt is missing, not one value or not above zero"
  end
end

* Steps above 0.1 decade are refused, as in millrace/tia.py. The small
* allowance lets a grid of exactly ten points a decade through.
if bw_ok
  let bw_step = log10(bw_f[1,bw_n-1]) - log10(bw_f[0,bw_n-2])
  if (vecmin(bw_step) gt 0) and (vecmax(bw_step) le 0.1*(1 + 1e-9))
    let bw_level = db(meas_zt)
  else
    echo "bandwidth: frequency grid does not rise in steps of 0.1 decade or less"
    let bw_ok = 0
  end
end

* value at the reference
if bw_ok
  let bw_hi = vecmin(bw_index + bw_n*(bw_f lt bw_ref_hz))
  let bw_ok = 0
  if bw_hi lt bw_n
    if bw_f[bw_hi] eq bw_ref_hz
      let bw_ref_db = bw_level[bw_hi]
      let bw_ok     = 1
    else
      if bw_hi gt 0
        let bw_lo     = bw_hi - 1
        let bw_frac   = log10(bw_ref_hz/bw_f[bw_lo])/log10(bw_f[bw_hi]/bw_f[bw_lo])
        let bw_ref_db = bw_level[bw_lo] + bw_frac*(bw_level[bw_hi] - bw_level[bw_lo])
        let bw_ok     = 1
      end
    end
  end
  if bw_ok eq 0
    let bw_ref_mhz = bw_ref_hz*1e-6
    echo "bandwidth: frequency grid does not reach $&bw_ref_mhz MHz on both sides"
  end
end

* first point 3 dB down above the reference
if bw_ok
  let bw_target = bw_ref_db - 3
  let bw_down   = (bw_f gt bw_ref_hz) and (bw_level le bw_target)
  let bw_at     = vecmin(bw_index + bw_n*(1 - bw_down))
  if bw_at ge bw_n
    let bw_ref_mhz = bw_ref_hz*1e-6
    echo "bandwidth: response does not fall 3 dB below its $&bw_ref_mhz MHz value by the grid end"
    let bw_ok = 0
  end
end

* Interpolated from the previous point, or from the reference itself when
* the first point above it is already 3 dB down.
if bw_ok
  if bw_f[bw_at - 1] le bw_ref_hz
    let bw_start_hz = bw_ref_hz
    let bw_start_db = bw_ref_db
  else
    let bw_start_hz = bw_f[bw_at - 1]
    let bw_start_db = bw_level[bw_at - 1]
  end
  let bw_frac = (bw_start_db - bw_target)/(bw_start_db - bw_level[bw_at])
  let zt_db   = bw_ref_db
  let zt_ref  = 10^(bw_ref_db/20)
  let bw      = 10^(log10(bw_start_hz) + bw_frac*log10(bw_f[bw_at]/bw_start_hz))
end

* A failed check refers to a vector that does not exist, so ngspice
* reports an error and the run is void.
if bw_ok eq 0
  let bw = bandwidth_not_measured
end

unlet bw_f bw_n bw_index bw_ok bw_step bw_level bw_hi bw_lo bw_frac bw_ref_db
unlet bw_target bw_down bw_at bw_start_hz bw_start_db bw_ref_hz bw_ref_mhz

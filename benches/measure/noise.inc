* -----------------------------------------------------------------------------
* noise.inc                      Input noise current over f_low to f_high
* -----------------------------------------------------------------------------

* The bench runs noise on a dec grid from exactly f_low to f_high and names
* the integrated plot right after it (set noise_plot = $curplot). The
* spectrum is the plot made just before that one. zt_ref comes from
* bandwidth.inc in the current plot, and noise_in is set there.

* Every check is written as the condition that passes, because ngspice takes
* the else branch when a condition refers to a missing vector.

unlet noise_in

* plots of the noise run
let noise_ok = 0
if $?noise_plot
  set noise_home = $curplot
  setplot $noise_plot
  setplot previous
  set noise_spectrum = $curplot
  setplot $noise_home
  let noise_total   = {$noise_plot}.onoise_total
  let noise_f       = real({$noise_spectrum}.frequency)
  let noise_density = {$noise_spectrum}.onoise_spectrum
  if (length(noise_total) eq 1) and (length(noise_f) gt 1)
    if length(noise_density) eq length(noise_f)
      if (noise_total gt 0) and (noise_total lt 1e300) and (vecmin(noise_density) gt 0)
        let noise_ok = 1
      end
    end
  end
end
if noise_ok eq 0
  echo "noise: noise_plot is unset or does not name the integrated plot of a noise run"
end

* band edges
if noise_ok
  let noise_ok = 0
  if (length(f_low) eq 1) and (length(f_high) eq 1)
    if (f_low gt 0) and (f_high gt f_low) and (f_high lt 1e300)
      let noise_low  = f_low
      let noise_high = f_high
      let noise_ok   = 1
    end
  end
  if noise_ok eq 0
    echo "noise: f_low or f_high is missing, not one value or not a rising band above zero"
  end
end

* A dec grid stops at its last point below f_high, up to one step short.
if noise_ok
  let noise_n    = length(noise_f)
  let noise_last = noise_f[noise_n-1]
  let noise_ok   = 0
  if (abs(noise_f[0]/noise_low - 1) lt 1e-9) and (noise_last le noise_high*(1 + 1e-9))
    if noise_last*noise_last/noise_f[noise_n-2] ge noise_high*(1 - 1e-9)
      let noise_ok = 1
    end
  end
  if noise_ok eq 0
    let noise_low_khz  = noise_low*1e-3
    let noise_high_mhz = noise_high*1e-6
    echo "noise: spectrum does not run from $&noise_low_khz kHz to within one grid step of $&noise_high_mhz MHz"
  end
end

* transimpedance at f_zt
if noise_ok
  let noise_ok = 0
  if length(zt_ref) eq 1
    if zt_ref gt 0
      let noise_ok = 1
    end
  end
  if noise_ok eq 0
    echo "noise: zt_ref is missing from the current plot or not above zero"
  end
end

* The top of the band above the last point is added as the power law
* through the last two points, the rule ngspice integrates each step by.
if noise_ok
  let noise_p1    = noise_density[noise_n-2]^2
  let noise_p2    = noise_density[noise_n-1]^2
  let noise_ratio = ln(noise_high/noise_last)
  let noise_power = ln(noise_p2/noise_p1)/ln(noise_last/noise_f[noise_n-2]) + 1
  if abs(noise_power*noise_ratio) lt 1e-9
    let noise_top = noise_p2*noise_last*noise_ratio
  else
    let noise_top = noise_p2*noise_last*(exp(noise_power*noise_ratio) - 1)/noise_power
  end
  let noise_in = sqrt(noise_total^2 + noise_top)/zt_ref
end

* A failed check refers to a vector that does not exist, so ngspice
* reports an error and the run is void.
if noise_ok eq 0
  let noise_in = noise_not_measured
end

unlet noise_ok noise_total noise_f noise_density noise_n noise_last noise_p1
unlet noise_p2 noise_ratio noise_power noise_top noise_low noise_high noise_low_khz
unlet noise_high_mhz

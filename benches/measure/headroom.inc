* -----------------------------------------------------------------------------
* headroom.inc                   Sink voltage above the knee of its output curve
* -----------------------------------------------------------------------------

* Every check is written as the condition that passes, because ngspice takes
* the else branch when a condition refers to a missing vector.

unlet headroom

* sweep and operating point
let headroom_ok = 0
let headroom_n  = length(meas_sink_v)
if (length(meas_sink_i) eq headroom_n) and (headroom_n gt 2)
  if length(meas_sink_op) eq 1
    let headroom_ok = 1
  end
end
if headroom_ok eq 0
  echo "headroom: meas_sink_v, meas_sink_i or meas_sink_op is missing or of the wrong length"
end

if headroom_ok
  let headroom_v  = real(meas_sink_v)
  let headroom_i  = real(meas_sink_i)
  let headroom_dv = headroom_v[0,headroom_n-2] - headroom_v[1,headroom_n-1]
  let headroom_ok = 0
  if (vecmin(headroom_dv) gt 0) and (headroom_v[headroom_n-1] ge 0)
    if (vecmin(headroom_i) gt 0) and (vecmax(headroom_i) lt 1e300)
      let headroom_ok = 1
    end
  end
  if headroom_ok eq 0
    echo "headroom: sweep voltage does not fall to zero or above, or its current is not above zero"
  end
end

if headroom_ok
  let headroom_ok = 0
  if (meas_sink_op le headroom_v[0]) and (meas_sink_op ge headroom_v[headroom_n-1])
    let headroom_ok = 1
  end
  if headroom_ok eq 0
    echo "headroom: meas_sink_op lies outside the sweep"
  end
end

* d ln I / d ln V of each step, at its middle
if headroom_ok
  let headroom_vm    = (headroom_v[0,headroom_n-2] + headroom_v[1,headroom_n-1])/2
  let headroom_im    = (headroom_i[0,headroom_n-2] + headroom_i[1,headroom_n-1])/2
  let headroom_di    = headroom_i[0,headroom_n-2] - headroom_i[1,headroom_n-1]
  let headroom_slope = headroom_vm*headroom_di/(headroom_im*headroom_dv)
  let headroom_index = vector(headroom_n - 1)
  let headroom_at    = vecmin(headroom_index + (headroom_n - 1)*(headroom_slope lt 0.5))
  let headroom_ok    = 0
  if headroom_at lt headroom_n - 1
    if headroom_at gt 0
      let headroom_ok = 1
    else
      echo "headroom: sweep starts below the knee of the sink"
    end
  else
    echo "headroom: sink never reaches its knee within the sweep"
  end
end

* knee interpolated between the middles of the steps either side
if headroom_ok
  let headroom_s0   = headroom_slope[headroom_at - 1]
  let headroom_s1   = headroom_slope[headroom_at]
  let headroom_v0   = headroom_vm[headroom_at - 1]
  let headroom_v1   = headroom_vm[headroom_at]
  let headroom_knee = headroom_v0 + (0.5 - headroom_s0)/(headroom_s1 - headroom_s0)*(headroom_v1 - headroom_v0)
  let headroom      = meas_sink_op - headroom_knee
end

* A failed check refers to a vector that does not exist, so ngspice
* reports an error and the run is void.
if headroom_ok eq 0
  let headroom = headroom_not_measured
end

unlet headroom_ok headroom_n headroom_v headroom_i headroom_dv headroom_vm headroom_im
unlet headroom_di headroom_slope headroom_index headroom_at headroom_s0 headroom_s1
unlet headroom_v0 headroom_v1 headroom_knee

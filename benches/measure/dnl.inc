* -----------------------------------------------------------------------------
* dnl.inc                        DAC differential nonlinearity per code step
* -----------------------------------------------------------------------------

* The bench fills dac_i with the output current of codes 0 to 15 and then
* includes this file once. Unlike the other measure files, it prints its own
* result, one line per step from 0 -> 1 to 14 -> 15:
*
*   dnl_lsb = -3.846153846e-02
*
* A bench must not print dnl_lsb[k] itself, because ngspice names such a line
* dnl_lsb[k] and not dnl_lsb. The digits follow the bench's numdgt.
*
* Every check is written as the condition that passes, because ngspice takes
* the else branch when a condition refers to a missing vector.
*
* The LSB is signed, so a falling current law gives the same figures as a
* rising one. NaN and infinite currents are caught by the range test, which
* fails for both.

unlet dnl_lsb

* inputs
let dnl_ok = 0
if length(dac_i) eq 16
  if vecmin(abs(dac_i) lt 1e300) eq 1
    let dnl_ok = 1
  end
end
if dnl_ok eq 0
  echo "dnl: dac_i is missing, not 16 codes long, NaN or infinite"
end

* endpoint LSB
if dnl_ok
  let dnl_unit = (dac_i[15] - dac_i[0])/15
  let dnl_ok   = 0
  if dnl_unit ne 0
    let dnl_ok = 1
  end
  if dnl_ok eq 0
    echo "dnl: dac_i has the same current at codes 0 and 15, so the LSB is zero"
  end
end

* Every step is printed from a scalar of the output name, and the full
* vector is set afterwards.
if dnl_ok
  let dnl_steps = (dac_i[1,15] - dac_i[0,14])/dnl_unit - 1
  let dnl_index = 0
  while dnl_index lt 15
    let dnl_lsb = dnl_steps[dnl_index]
    print dnl_lsb
    let dnl_index = dnl_index + 1
  end
  let dnl_lsb = dnl_steps
end

* A failed check refers to a vector that does not exist, so ngspice
* reports an error and the run is void.
if dnl_ok eq 0
  let dnl_lsb = dnl_not_measured
end

unlet dnl_ok dnl_unit dnl_steps dnl_index

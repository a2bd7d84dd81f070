# -----------------------------------------------------------------------------
# rx_frontend.yaml               CACE datasheet of the receiver front end
# -----------------------------------------------------------------------------

name:        rx_frontend
description: SKY130 optical receiver front end, a differential three-stage TIA with a 4-bit gain DAC
PDK:         sky130A
cace_format: 5.2

authorship:
  license: Apache-2.0

paths:
  root:          ..
  schematic:     xschem
  netlist:       build/datasheet/netlist
  templates:     cace/templates
  scripts:       cace/scripts
  runs:          build/datasheet/runs
  documentation: build/datasheet/doc

# =============================================================================
# Pins
# =============================================================================

pins:
  inp:
    description: Input, photodiode cathode
    type:        signal
    direction:   inout
  inn:
    description: Input of the dummy side, dummy capacitor
    type:        signal
    direction:   inout
  outp:
    description: Differential output, positive
    type:        signal
    direction:   output
  outn:
    description: Differential output, negative
    type:        signal
    direction:   output
  b0:
    description: Gain code, bit 0
    type:        digital
    direction:   input
  b1:
    description: Gain code, bit 1
    type:        digital
    direction:   input
  b2:
    description: Gain code, bit 2
    type:        digital
    direction:   input
  b3:
    description: Gain code, bit 3
    type:        digital
    direction:   input
  ibias:
    description: Bias reference current, 20 uA into the pin
    type:        signal
    direction:   input
  vdd:
    description: Supply
    type:        power
    direction:   inout
  vss:
    description: Ground
    type:        ground
    direction:   inout

# =============================================================================
# Conditions
# =============================================================================

# The corner files (models, temperature and supply of each corner of the
# specification) and the cell netlists are written by make datasheet.
default_conditions:
  corner:
    display:     Corner
    description: Corner of the specification, or tt_mm for the mismatch samples at tt
    typical:     tt
  cells:
    display:     Cell netlists
    description: schematic, or extracted for the laid-out cells ahead of the schematic ones
    typical:     schematic
  iterations:
    display:     Sample
    description: Seed of the mismatch sample
    typical:     1

# =============================================================================
# Parameters
# =============================================================================

parameters:

  frontend:
    display: Front end at every code
    description: Transimpedance, bandwidth, noise, supply current and gain steps, without and with the mean photocurrent
    spec:
      zt_min_code:
        display: Transimpedance at 1 MHz, every code
        unit:    dBOhm
        minimum: {value: 66}
      bandwidth:
        display: -3 dB bandwidth, every code
        unit:    MHz
        minimum: {value: 200}
      input_noise:
        display: Input noise current, 1 kHz to 200 MHz, every code
        unit:    uA
        maximum: {value: 0.3}
      supply_current:
        display: Supply current with the bias reference, every code
        unit:    mA
        maximum: {value: 2.5}
      gain_monotonic:
        display: Transimpedance step to the next code
        unit:    dB
        minimum: {value: 0}
      zt_max_code:
        display: Transimpedance at 1 MHz, code 15 (stretch)
        unit:    dBOhm
        minimum: {value: 78}
    tool:
      ngspice:
        template:         frontend.sch
        format:           ascii
        suffix:           .data
        variables:        [mean, code, zt_min_code, bandwidth, input_noise, supply_current, gain_step_db]
        script:           frontend_rows.py
        script_variables: [gain_monotonic, zt_max_code]
        spiceinit_path:   cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_cold]

  frontend_mc:
    display: Front end at every code, 20 mismatch samples at tt
    spec:
      zt_min_code:
        display: Transimpedance at 1 MHz, every code, samples
        unit:    dBOhm
        minimum: {value: 66}
      bandwidth:
        display: -3 dB bandwidth, every code, samples
        unit:    MHz
        minimum: {value: 200}
      input_noise:
        display: Input noise current, every code, samples
        unit:    uA
        maximum: {value: 0.3}
      supply_current:
        display: Supply current, every code, samples
        unit:    mA
        maximum: {value: 2.5}
      gain_monotonic:
        display: Transimpedance step to the next code, samples
        unit:    dB
        minimum: {value: 0}
      zt_max_code:
        display: Transimpedance at 1 MHz, code 15, samples (stretch)
        unit:    dBOhm
        minimum: {value: 78}
    tool:
      ngspice:
        template:         frontend.sch
        format:           ascii
        suffix:           .data
        collate:          iterations
        variables:        [mean, code, zt_min_code, bandwidth, input_noise, supply_current, gain_step_db]
        script:           frontend_rows.py
        script_variables: [gain_monotonic, zt_max_code]
        spiceinit_path:   cace/spiceinit
    conditions:
      corner:
        enumerate: [tt_mm]
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20]

  loop:
    display: Differential loop phase margin
    spec:
      phase_margin:
        display: Phase margin, every code
        unit:    deg
        minimum: {value: 45}
    tool:
      ngspice:
        template:       loop.sch
        format:         ascii
        suffix:         .data
        variables:      [mean, code, phase_margin]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_cold]

  loop_mc:
    display: Differential loop phase margin, 20 mismatch samples at tt
    spec:
      phase_margin:
        display: Phase margin, every code, samples
        unit:    deg
        minimum: {value: 45}
    tool:
      ngspice:
        template:       loop.sch
        format:         ascii
        suffix:         .data
        collate:        iterations
        variables:      [mean, code, phase_margin]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt_mm]
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20]

  dac:
    display: Gain DAC linearity and sink headroom
    spec:
      dac_dnl:
        display: DNL, every code step
        unit:    LSB
        minimum: {value: -0.5}
        maximum: {value: 0.5}
      vctrl_headroom:
        display: Sink headroom at code 0
        unit:    V
        minimum: {value: 0}
    tool:
      ngspice:
        template:         dac.sch
        format:           ascii
        suffix:           .data
        variables:        [code, dac_i_a, dnl_lsb, headroom_v]
        script:           dac_rows.py
        script_variables: [dac_dnl, vctrl_headroom]
        spiceinit_path:   cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_cold]

  dac_mc:
    display: Gain DAC linearity and sink headroom, 20 mismatch samples at tt
    spec:
      dac_dnl:
        display: DNL, every code step, samples
        unit:    LSB
        minimum: {value: -0.5}
        maximum: {value: 0.5}
      vctrl_headroom:
        display: Sink headroom at code 0, samples
        unit:    V
        minimum: {value: 0}
    tool:
      ngspice:
        template:         dac.sch
        format:           ascii
        suffix:           .data
        collate:          iterations
        variables:        [code, dac_i_a, dnl_lsb, headroom_v]
        script:           dac_rows.py
        script_variables: [dac_dnl, vctrl_headroom]
        spiceinit_path:   cace/spiceinit
    conditions:
      corner:
        enumerate: [tt_mm]
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20]

  settle:
    display: Common-mode loops and settling
    spec:
      cm_loop_margin:
        display: Common-mode loop phase margin, codes 0 and 15
        unit:    deg
        minimum: {value: 45}
      startup_settling:
        display: Start-up settling to 1%
        unit:    us
        maximum: {value: 2}
      kick_settling:
        display: Settling to 1% after a common-mode kick
        unit:    ns
        maximum: {value: 100}
    tool:
      ngspice:
        template:         settle.sch
        format:           ascii
        suffix:           .data
        variables:        [code, loop, cm_pm_deg, startup_s, kick_s]
        script:           settle_rows.py
        script_variables: [cm_loop_margin, startup_settling, kick_settling]
        spiceinit_path:   cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_cold]

  spectra:
    display: Spectra at every code
    description: Transimpedance, input noise density and supply to output on one grid from 1 kHz to 10 GHz, tt
    spec:
      zt_1mhz:
        display: Transimpedance at 1 MHz, codes 0 to 15
        unit:    dBOhm
        typical: {value: any}
      noise_density_1mhz:
        display: Input noise density at 1 MHz, codes 0 and 15
        unit:    pA/sqrt(Hz)
        typical: {value: any}
      supply_gain_1mhz:
        display: Supply to output gain at 1 MHz, codes 0 and 15
        unit:    dB
        typical: {value: any}
    tool:
      ngspice:
        template:         spectra.sch
        format:           ascii
        suffix:           .data
        variables:        [code, frequency, zt_db, zt_deg, noise_density, supply_gain_db]
        script:           spectra_rows.py
        script_variables: [zt_1mhz, noise_density_1mhz, supply_gain_1mhz]
        spiceinit_path:   cace/spiceinit
    conditions:
      corner:
        enumerate: [tt]

  # no unit on the overshoot, because CACE scales a result of unit % by 100
  step:
    display: Step response at codes 0 and 15
    spec:
      overshoot_pct:
        display: Overshoot of a 1 uA photocurrent step (percent)
        typical: {value: any}
    tool:
      ngspice:
        template:         step.sch
        format:           ascii
        suffix:           .data
        variables:        [code, time, vout_v]
        script:           step_rows.py
        script_variables: [overshoot_pct, step_code]
        spiceinit_path:   cace/spiceinit
    conditions:
      corner:
        enumerate: [tt]

  # the supply_current row holds at the corners only, so no limit here
  supply:
    display: Supply current against temperature and supply
    spec:
      supply_current:
        display: Supply current at -40 to 85 C and 1.62 to 1.98 V, codes 0 and 15
        unit:    mA
        typical: {value: any}
    tool:
      ngspice:
        template:       supply.sch
        format:         ascii
        suffix:         .data
        variables:      [code, temperature, vdd_v, supply_current]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt]

  stage1:
    display: First stage, schematic and extracted
    description: The settle wiring of the core with the first stage on its own ammeter, tt
    spec:
      stage_gain_db:
        display: First stage gain at 1 MHz
        unit:    dB
        typical: {value: any}
      stage_gain_band_db:
        display: First stage gain at 500 MHz
        unit:    dB
        typical: {value: any}
      stage_current:
        display: First stage supply current
        unit:    uA
        typical: {value: any}
    tool:
      ngspice:
        template:       stage.sch
        format:         ascii
        suffix:         .data
        variables:      [code, stage_gain_db, stage_gain_band_db, stage_current]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt]
      cells:
        enumerate: [schematic, extracted]

  area:
    display: Bounding box of the front end (stretch)
    spec:
      area:
        display: Bounding box
        unit:    um2
        maximum: {value: 20000}
    tool: magic_area

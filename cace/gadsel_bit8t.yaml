# ----------------------------------------------------------------------------
# gadsel_bit8t.yaml  CACE datasheet of the GADSEL leaf in hold and write
# ----------------------------------------------------------------------------
# CACE runs from root and writes its netlists and runs there, so root lies
# in build/ and every other path is relative to it. It runs with -s pex on
# netlist/pex/gadsel_bit8t.spice, which the Makefile takes from signoff
# extract after the layout, so that CACE finds it up to date.
#
# CACE scales a limit by the parameter's unit and then expects the result in
# base units. The figures keep the signoff names and units (mV, nA), so no
# parameter carries a unit and the display names state it.
#
# CACE takes the product of all condition values and cannot pair a corner
# with its temperature, so every corner is a parameter of its own, named
# after the corner. The merge keys (<<) copy the tt parameter, and the write
# parameters add the corner's VDDH to its conditions.

name: gadsel_bit8t
description: Single-ended 8T SRAM leaf with a gated feedback loop, hold and write figures
PDK: sky130A
cace_format: 5.2
authorship: {}

paths:
  root:      ../build/cace
  schematic: ../../xschem
  layout:    ../gds
  netlist:   netlist
  templates: ../../xschem
  scripts:   ../../cace/scripts
  runs:      runs

pins:
  WL:  {description: Read-write wordline, at VDD in hold, type: signal, direction: input}
  WWL: {description: Write wordline, at 0 in hold and VDDH in a write, type: signal, direction: input}
  RWL: {description: Read wordline, held at 0, type: signal, direction: input}
  WBL: {description: Write bitline, at 0 in hold, type: signal, direction: inout}
  RBL: {description: Read bitline, held at VDD, type: signal, direction: inout}
  VDD: {description: Array supply, type: power, direction: inout}
  VSS: {description: Ground, type: ground, direction: inout}
  VPB: {description: N-well, tied to VDD, type: power, direction: inout}
  VNB: {description: P-substrate, tied to VSS, type: ground, direction: inout}

default_conditions:
  vdd:         {description: Array supply, display: VDD, unit: V, typical: 0.7}
  corner:      {description: Process corner, display: Corner, typical: tt}
  temperature: {description: Ambient temperature, display: Temp., unit: °C, typical: 27}
  vddh:        {description: High level of WWL, display: VDDH, unit: V, typical: 1.8}

parameters:

  # --------------------------------------------------------------------------
  # Hold static noise margin
  # --------------------------------------------------------------------------

  hold_snm_tt: &hold_snm
    display: Hold SNM (mV), tt 27 °C
    description: Smaller butterfly lobe at VDD, curves forced through 1 Ohm
    spec:
      snm_mv:  {minimum: {value: 80}, typical: {value: any}, maximum: {value: any}}
      snm0_mv: {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      snm1_mv: {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice:
        template: gadsel_hold_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [snm_mv, snm0_mv, snm1_mv]
        spiceinit_path: ../../cace/spiceinit
    conditions: &tt
      corner:      {enumerate: [tt]}
      temperature: {enumerate: [27]}

  hold_snm_ss:
    <<: *hold_snm
    display: Hold SNM (mV), ss -40 °C
    conditions: &ss
      corner:      {enumerate: [ss]}
      temperature: {enumerate: [-40]}

  hold_snm_ff:
    <<: *hold_snm
    display: Hold SNM (mV), ff 85 °C
    conditions: &ff
      corner:      {enumerate: [ff]}
      temperature: {enumerate: [85]}

  hold_snm_sf:
    <<: *hold_snm
    display: Hold SNM (mV), sf -40 °C
    conditions: &sf
      corner:      {enumerate: [sf]}
      temperature: {enumerate: [-40]}

  hold_snm_fs:
    <<: *hold_snm
    display: Hold SNM (mV), fs 85 °C
    conditions: &fs
      corner:      {enumerate: [fs]}
      temperature: {enumerate: [85]}

  # --------------------------------------------------------------------------
  # Data retention voltage
  # --------------------------------------------------------------------------

  drv_tt: &drv
    display: Retention voltage (mV), tt 27 °C
    description: Lowest supply from which every higher 5 mV step down from VDD keeps both lobes open
    spec:
      drv_mv: {minimum: {value: any}, typical: {value: any}, maximum: {value: 450}}
    tool:
      ngspice:
        template: gadsel_drv_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [drv_mv]
        spiceinit_path: ../../cace/spiceinit
    conditions: *tt

  drv_ss:
    <<: *drv
    display: Retention voltage (mV), ss -40 °C
    conditions: *ss

  drv_ff:
    <<: *drv
    display: Retention voltage (mV), ff 85 °C
    conditions: *ff

  drv_sf:
    <<: *drv
    display: Retention voltage (mV), sf -40 °C
    conditions: *sf

  drv_fs:
    <<: *drv
    display: Retention voltage (mV), fs 85 °C
    conditions: *fs

  # --------------------------------------------------------------------------
  # Hold leakage, typical corner only
  # --------------------------------------------------------------------------

  hold_leakage_tt:
    display: Hold leakage (nA), tt 27 °C
    description: Current delivered by every source in hold, larger of the two stored bits
    spec:
      hold_na:  {minimum: {value: any}, typical: {value: any}, maximum: {value: 0.5}}
      hold0_na: {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      hold1_na: {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice:
        template: gadsel_leak_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [hold_na, hold0_na, hold1_na]
        spiceinit_path: ../../cace/spiceinit
    conditions: *tt

  # --------------------------------------------------------------------------
  # Write margins and energy
  # --------------------------------------------------------------------------

  write_tt: &write
    display: Write margins (mV) and energy (fJ), tt 27 °C
    description: Largest offset of WBL from its rail that still writes, and the energy of a write at the rail
    spec:
      margin0_mv: {minimum: {value: 100}, typical: {value: any}, maximum: {value: any}}
      margin1_mv: {minimum: {value: 100}, typical: {value: any}, maximum: {value: any}}
      energy_fj:  {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice:
        template: gadsel_write_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [margin0_mv, margin1_mv, energy_fj]
        spiceinit_path: ../../cace/spiceinit
    conditions:
      <<: *tt
      vddh: {enumerate: [1.8]}

  write_ss:
    <<: *write
    display: Write margins (mV) and energy (fJ), ss -40 °C
    conditions:
      <<: *ss
      vddh: {enumerate: [1.62]}

  write_ff:
    <<: *write
    display: Write margins (mV) and energy (fJ), ff 85 °C
    conditions:
      <<: *ff
      vddh: {enumerate: [1.98]}

  write_sf:
    <<: *write
    display: Write margins (mV) and energy (fJ), sf -40 °C
    conditions:
      <<: *sf
      vddh: {enumerate: [1.62]}

  write_fs:
    <<: *write
    display: Write margins (mV) and energy (fJ), fs 85 °C
    conditions:
      <<: *fs
      vddh: {enumerate: [1.98]}

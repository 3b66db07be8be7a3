# ----------------------------------------------------------------------------
# gadsel_read.yaml  CACE datasheet of the 16-leaf read column
# ----------------------------------------------------------------------------
# CACE runs from root and writes its netlists and runs there. The root is
# not that of gadsel_bit8t.yaml, because each datasheet keeps only its own
# last three runs and would prune the other's.
#
# CACE needs a symbol named after the datasheet, so the datasheet is named
# after the column, which has no layout and runs on the schematic. The
# testbench includes the leaf and precharge of signoff extract from
# extracted/ in root ahead of the schematic copies that xschem writes, and
# ngspice keeps the first of each. No DUT netlist is included.
#
# The figures keep the signoff names and units (mV, ns, us), so no parameter
# carries a unit and the display names state it. Every corner is a parameter
# of its own, as in gadsel_bit8t.yaml.
#
# At 0.7 V the swing of 150 mV is a stretch target that the slow corners
# miss. CACE 2.13.0 can show a limit with fail: false, but then marks every
# value as a pass, so the 0.7 V swing carries no limit and its display name
# states the target.

name: gadsel_read_column
description: Column of 16 GADSEL leaves and one RBL precharge, read swing, read time and stored bits
PDK: sky130A
cace_format: 5.2
authorship: {}

paths:
  root:      ../build/cace-read
  schematic: ../../xschem
  layout:    ../gds
  netlist:   netlist
  templates: ../../xschem
  scripts:   ../../cace/scripts
  runs:      runs

pins:
  PCHB: {description: RBL precharge, low to precharge, type: signal, direction: input}
  WLS:  {description: Read-write wordline of the read row x0, low in a read, type: signal, direction: input}
  RWLS: {description: Read wordline of the read row x0, high in a read, type: signal, direction: input}
  WL:   {description: Read-write wordline of the other 15 rows, at VDD, type: signal, direction: input}
  RWL:  {description: Read wordline of the other 15 rows, at 0, type: signal, direction: input}
  WWL:  {description: Write wordline, at 0, type: signal, direction: input}
  WBL:  {description: Write bitline, at 0, type: signal, direction: inout}
  RBL:  {description: Read bitline, type: signal, direction: inout}
  VDD:  {description: Array supply, type: power, direction: inout}
  VSS:  {description: Ground, type: ground, direction: inout}

default_conditions:
  vdd:         {description: Array supply, display: VDD, unit: V, typical: 1.8}
  corner:      {description: Process corner, display: Corner, typical: tt}
  temperature: {description: Ambient temperature, display: Temp., unit: °C, typical: 27}

parameters:

  # --------------------------------------------------------------------------
  # Read at 1.8 V
  # --------------------------------------------------------------------------

  read_tt: &read
    display: Read at 1.8 V (mV, ns, us), tt 27 °C
    description: Swing 10 ns after the RWL rise, time to a swing of 150 mV, and bits lost over two reads
    spec:
      swing_mv:      {minimum: {value: 150}, typical: {value: any}, maximum: {value: any}}
      t150_ns:       {minimum: {value: any}, typical: {value: any}, maximum: {value: 1}}
      flips:         {minimum: {value: any}, typical: {value: any}, maximum: {value: 0}}
      drop0_mv:      {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      leak_mv:       {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      swing_read_mv: {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      wl_low_us:     {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      bits_checked:  {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice:
        template: gadsel_read_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [swing_mv, t150_ns, flips, drop0_mv, leak_mv, swing_read_mv, wl_low_us, bits_checked]
        spiceinit_path: ../../cace/spiceinit
    conditions: &tt
      vdd:         {enumerate: [1.8]}
      corner:      {enumerate: [tt]}
      temperature: {enumerate: [27]}

  read_ss:
    <<: *read
    display: Read at 1.8 V (mV, ns, us), ss -40 °C
    conditions:
      vdd:         {enumerate: [1.8]}
      corner:      {enumerate: [ss]}
      temperature: {enumerate: [-40]}

  read_ff:
    <<: *read
    display: Read at 1.8 V (mV, ns, us), ff 85 °C
    conditions:
      vdd:         {enumerate: [1.8]}
      corner:      {enumerate: [ff]}
      temperature: {enumerate: [85]}

  read_sf:
    <<: *read
    display: Read at 1.8 V (mV, ns, us), sf -40 °C
    conditions:
      vdd:         {enumerate: [1.8]}
      corner:      {enumerate: [sf]}
      temperature: {enumerate: [-40]}

  read_fs:
    <<: *read
    display: Read at 1.8 V (mV, ns, us), fs 85 °C
    conditions:
      vdd:         {enumerate: [1.8]}
      corner:      {enumerate: [fs]}
      temperature: {enumerate: [85]}

  # --------------------------------------------------------------------------
  # Read at 0.7 V, typical corner only
  # --------------------------------------------------------------------------

  read_0v7_tt:
    <<: *read
    display: Read at 0.7 V (mV, ns, us), tt 27 °C, swing target 150 mV
    spec:
      swing_mv:      {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      t150_ns:       {minimum: {value: any}, typical: {value: any}, maximum: {value: 10000}}
      flips:         {minimum: {value: any}, typical: {value: any}, maximum: {value: 0}}
      drop0_mv:      {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      leak_mv:       {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      swing_read_mv: {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      wl_low_us:     {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      bits_checked:  {minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    conditions:
      <<: *tt
      vdd:         {enumerate: [0.7]}

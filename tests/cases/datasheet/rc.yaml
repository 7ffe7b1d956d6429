#-----------------------------------------------------------------------------
# rc.yaml  Datasheet of a resistor divider, a test case
#-----------------------------------------------------------------------------

name: rc
description: "divider of two 1 k resistors"
PDK: sky130A
cace_format: 5.2

paths:
  root: ../../..
  schematic: tests/cases/datasheet
  templates: tests/cases/datasheet
  netlist: build/test/datasheet/netlist
  runs: build/test/datasheet/runs
  scripts: blocks/bgr/cace

pins:
  VDD:
    description: "supply"
    type: power
    direction: inout

default_conditions:
  vdd:
    typical: 1.8
  temperature:
    typical: 27
  corner:
    typical: tt

parameters:
  rc_tt_27:
    display: "rc"
    spec:
      vout:
        display: "vout"
        minimum:
          value: any
        maximum:
          value: any
      iin_ua:
        display: "iin_ua"
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: rc.sch
        format: ascii
        suffix: .data
        variables: [vout, iin_ua]
        spiceinit_path: blocks/bgr/cace/spiceinit
        jobs: 1
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.8, 1.2]

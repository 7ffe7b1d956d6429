#-----------------------------------------------------------------------------
# doc.yaml  Pins of a datasheet, for the document writer's cases
#-----------------------------------------------------------------------------

name: bgr
pins:
  VDD:
    description: "supply"
    type: power
    direction: inout

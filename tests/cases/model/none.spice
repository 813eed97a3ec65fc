* nothing: the stand-in VCO holds its own sources

VERSION 5.8 ;
# AGILSite: the routing grid by the slice height of template/slice.tmpl, written by
# python3 -m checks.block site. SYMMETRY X: a row may be flipped about its
# axis, so that abutting rows share a rail (GND on GND, VEE on VEE).
# USEMINSPACING OBS OFF: the kit's technology LEF leaves it at LEF's default
# (ON), under which the router kept only the least spacing to the cells'
# obstructions: it drew a wire 0.225 um from a wide Metal2 obstruction (the
# kit's DRC M2.e wants 0.24 um) in the first routed block.
USEMINSPACING OBS OFF ;
SITE AGILSite
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.5 BY 21 ;
END AGILSite

END LIBRARY

# ----------------------------------------------------------------------------
# sky130_fd_sc_hd.tlef: made-up technology LEF for the metal use tests
# ----------------------------------------------------------------------------

VERSION 5.7 ;

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.17 ;
  SPACING 0.17 ;
END li1

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.34 ;
  OFFSET 0.17 ;
  WIDTH 0.14 ;
  # SPACING 0.10 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
  AREA 0.083 ;
END met1

END LIBRARY

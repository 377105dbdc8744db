# ----------------------------------------------------------------------------
# cells.lef: made-up macros for the LEF width reader
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO case__xor2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SITE unithd ;
END case__xor2_1
MACRO case__xor2_10
  CLASS CORE ;
  SIZE 5.980 BY 2.720 ;
  SITE unithd ;
END case__xor2_10
MACRO case__odd
  CLASS CORE ;
  SIZE 3.000 BY 2.720 ;
END case__odd
MACRO case__no_size
  CLASS CORE ;
  SITE unithd ;
END case__no_size
END LIBRARY

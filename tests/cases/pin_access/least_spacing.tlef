# Made-up routing layers for the least-spacing reader: the least value sits
# first or last, in a SPACING statement or in a SPACINGTABLE row.

VERSION 5.7 ;

LAYER least_first
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACING 0.15 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0 1
     WIDTH 0 0.20 0.25
     WIDTH 3 0.30 0.35 ;
END least_first

LAYER least_last
  TYPE ROUTING ;
  WIDTH 0.14 ;
  SPACING 0.30 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0 1
     WIDTH 0 0.25 0.20
     WIDTH 3 0.35 0.16 ;
END least_last

LAYER table_only
  TYPE ROUTING ;
  WIDTH 0.17 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 3 0.28
     WIDTH 0 0.14 ;
END table_only

LAYER spacing_only
  TYPE ROUTING ;
  WIDTH 0.17 ;
  SPACING 0.28 RANGE 3.001 100 ;
  SPACING 0.17 ;
END spacing_only

END LIBRARY

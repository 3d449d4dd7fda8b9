VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.18 0.18
  WIDTH 0.30 0.18 0.22 ;
  RESISTANCE RPERSQ 0.135 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  RESISTANCE 20 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  WIDTH 0.20 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.21 0.21
  WIDTH 0.39 0.21 0.24 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  RESISTANCE RPERSQ 0.103 ;
END Metal2

LAYER Via2
  TYPE CUT ;
  RESISTANCE 20 ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.103 ;
END Metal3

Via Via1_XY DEFAULT
  RESISTANCE 20.00 ;
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.1 -0.145 0.1 0.145 ;
END Via1_XY

Via Via2_YX DEFAULT
  RESISTANCE 20.00 ;
  LAYER Metal2 ;
    RECT -0.1 -0.145 0.1 0.145 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.145 -0.1 0.145 0.1 ;
END Via2_YX

Via Via2_DC DEFAULT
  RESISTANCE 20.0 ;
  LAYER Metal2 ;
    RECT -0.1 -0.155 0.1 0.565 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Via2 ;
    RECT -0.095 0.315 0.095 0.505 ;
  LAYER Metal3 ;
    RECT -0.145 -0.145 0.145 0.555 ;
END Via2_DC

ViaRULE via2Array GENERATE
  LAYER Metal2 ;
    ENCLOSURE 0.050 0.005 ;
  LAYER Metal3 ;
    ENCLOSURE 0.050 0.005 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
    SPACING 0.480 BY 0.480 ;
    RESISTANCE 20.0 ;
END via2Array

END LIBRARY

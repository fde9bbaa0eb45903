VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.16 ;
END Metal1

SITE axrail_slice
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END axrail_slice

MACRO axrail_mux2_1
  CLASS CORE ;
  SIZE 7.2 BY 3.78 ;
  SITE axrail_slice ;
END axrail_mux2_1

MACRO axrail_einvn_2
  CLASS CORE ;
  SIZE 7.2 BY 3.78 ;
  SITE axrail_slice ;
END axrail_einvn_2

MACRO axrail_sdmlp_1
  CLASS CORE ;
  SIZE 9.12 BY 3.78 ;
  SITE axrail_slice ;
END axrail_sdmlp_1

MACRO axrail_buf_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
  SITE axrail_slice ;
END axrail_buf_1

MACRO axrail_tap
  CLASS CORE WELLTAP ;
  SIZE 0.96 BY 3.78 ;
  SITE axrail_slice ;
END axrail_tap

MACRO axrail_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
  SITE axrail_slice ;
END axrail_fill_1

MACRO axrail_fill_2
  CLASS CORE SPACER ;
  SIZE 0.96 BY 3.78 ;
  SITE axrail_slice ;
END axrail_fill_2

MACRO axrail_tie
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
  SITE axrail_slice ;
END axrail_tie

END LIBRARY

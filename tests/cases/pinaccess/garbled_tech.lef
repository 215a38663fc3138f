# A technology LEF whose single-cut Via1 has a Metal1 rectangle with three numbers
VERSION 5.8 ;
Via  Via1_XX DEFAULT
  LAYER Metal1 ;
      RECT -0.145 -0.105 0.145 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
  END Via1_XX
END LIBRARY

# A technology LEF with a Via2 but no Via1
VERSION 5.8 ;
Via  Via2_XX DEFAULT
  LAYER Metal2 ;
      RECT -0.145 -0.105 0.145 0.105 ;
    LAYER Via2 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal3 ;
      RECT -0.145 -0.1 0.145 0.1 ;
  END Via2_XX
END LIBRARY

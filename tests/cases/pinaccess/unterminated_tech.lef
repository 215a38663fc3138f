# A technology LEF whose Via1 has no END
VERSION 5.8 ;
Via  Via1_YX DEFAULT
  LAYER Metal1 ;
      RECT -0.105 -0.145 0.105 0.145 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;

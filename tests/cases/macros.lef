VERSION 5.7 ;
MACRO ur_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END ur_inv
MACRO ur_nosize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END ur_nosize
END LIBRARY

# Made-up macros in the form of the kit's LEF, for the hd study's area reader.
MACRO kit_inv
  CLASS CORE ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 1.380000 BY 2.720000 ;
  SITE unithd ;
END kit_inv
MACRO kit_nosize
  CLASS CORE ;
  SITE unithd ;
END kit_nosize
MACRO kit_garbled
  CLASS CORE ;
  SIZE 1.38x BY 2.720000 ;
END kit_garbled
END LIBRARY

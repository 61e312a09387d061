# A typed-in excerpt in the kit's LEF form (test case: four cell sizes in microns)
VERSION 5.8 ;
MACRO DFFHQNx1_TEST
  CLASS CORE ;
  SIZE 1.08 BY 0.27 ;
END DFFHQNx1_TEST
MACRO INVx1_TEST
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
END INVx1_TEST
MACRO BUFx2_TEST
  CLASS CORE ;
  SIZE 0.324 BY 0.27 ;
END BUFx2_TEST
MACRO FILLER_TEST
  CLASS CORE SPACER ;
  SIZE 0.054 BY 0.27 ;
END FILLER_TEST
END LIBRARY

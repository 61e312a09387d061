VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4000 3000 ) ;
ROW ROW_0 asap7sc7p5t 500 540 N DO 50 BY 1 STEP 54 0 ;
COMPONENTS 5 ;
    - u_a.q_reg DFFHQNx1_TEST + PLACED ( 540 540 ) N ;
    - _17_ INVx1_TEST + PLACED ( 1620 810 ) FS ;
    - clkbuf_0_clk BUFx2_TEST
      + SOURCE TIMING + PLACED ( 2000 1000 ) E ;
    - hold5 BUFx2_TEST + SOURCE TIMING + PLACED ( 2500 1500 ) N ;
    - FILLER_0_1 FILLER_TEST + SOURCE DIST + FIXED ( 3000 540 ) N ;
END COMPONENTS
END DESIGN

VERSION 5.8 ;
DESIGN vigla_ctrl ;
UNITS DISTANCE MICRONS 2000 ;
COMPONENTS 6 ;
    - FILLER_0_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 20160 22680 ) N ;
    - FILLER_0_1 sg13g2_fill_1 + SOURCE DIST + PLACED ( 21120 22680 ) N ;
    - _101_ sg13g2_buf_1 + PLACED ( 40000 22680 ) FS ;
    - hold12 sg13g2_buf_1 + SOURCE TIMING
      + PLACED ( 50000 22680 ) N ;
    - \count[0]$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 60000 22680 ) N ;
    - FILLER_0_2 sg13g2_fill_1 + SOURCE DIST + PLACED ( 80000 22680 ) N ;
END COMPONENTS
PINS 1 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL ;
END PINS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_slices ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 3220 5440 ) ;
COMPONENTS 2 ;
    - tap0 hewfet_tap_1 + PLACED ( 0 0 ) N ;
    - gate0 hewfet_aoi21_1 + PLACED ( 920 0 ) N ;
END COMPONENTS
END DESIGN

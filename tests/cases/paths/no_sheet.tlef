# round numbers for the path tests, with met2 giving no sheet resistance
LAYER li1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 10 ;
END li1
LAYER mcon
  TYPE CUT ;
  RESISTANCE 8.0 ;
  DCCURRENTDENSITY AVERAGE 0.4 ; # mA per via
END mcon
LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.0 ; # mA/um
  RESISTANCE RPERSQ 0.1 ;
END met1
LAYER via
  TYPE CUT ;
  RESISTANCE 4.0 ;
  DCCURRENTDENSITY AVERAGE 0.25 ;
END via
LAYER met2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.0 ;
END met2
LAYER via2
  TYPE CUT ;
  RESISTANCE 3.0 ;
  DCCURRENTDENSITY AVERAGE 0.5 ;
END via2
LAYER met3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.05 ;
  DCCURRENTDENSITY AVERAGE 5.0 ;
END met3
LAYER via3
  TYPE CUT ;
  RESISTANCE 3.0 ;
  DCCURRENTDENSITY AVERAGE 0.5 ;
END via3
LAYER met4
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.05 ;
  DCCURRENTDENSITY AVERAGE 5.0 ;
END met4

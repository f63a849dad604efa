VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN kr408_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 33120 28560 ) ;
ROW ROW_0 kr408site 3680 4080 N DO 56 BY 1 STEP 460 0 ;
ROW ROW_1 kr408site 3680 8160 FS DO 56 BY 1 STEP 460 0 ;
ROW ROW_2 kr408site 3680 12240 N DO 56 BY 1 STEP 460 0 ;
ROW ROW_3 kr408site 3680 16320 FS DO 56 BY 1 STEP 460 0 ;
ROW ROW_4 kr408site 3680 20400 N DO 56 BY 1 STEP 460 0 ;
TRACKS X 230 DO 72 STEP 460 LAYER li1 ;
TRACKS Y 170 DO 84 STEP 340 LAYER li1 ;
TRACKS X 170 DO 97 STEP 340 LAYER met1 ;
TRACKS Y 170 DO 84 STEP 340 LAYER met1 ;
TRACKS X 230 DO 72 STEP 460 LAYER met2 ;
TRACKS Y 230 DO 62 STEP 460 LAYER met2 ;
TRACKS X 340 DO 48 STEP 680 LAYER met3 ;
TRACKS Y 340 DO 42 STEP 680 LAYER met3 ;
TRACKS X 460 DO 36 STEP 920 LAYER met4 ;
TRACKS Y 460 DO 31 STEP 920 LAYER met4 ;
TRACKS X 1700 DO 10 STEP 3400 LAYER met5 ;
TRACKS Y 1700 DO 8 STEP 3400 LAYER met5 ;
VIAS 3 ;
    - via2_3_1600_480_1_5_320_320 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 165 55 85  + ROWCOL 1 5  ;
    - via3_4_1600_480_1_4_400_400 + VIARULE M2M3_PR + CUTSIZE 200 200  + LAYERS met2 via2 met3  + CUTSPACING 200 200  + ENCLOSURE 40 85 65 65  + ROWCOL 1 4  ;
    - via4_5_1600_480_1_4_400_400 + VIARULE M3M4_PR + CUTSIZE 200 200  + LAYERS met3 via3 met4  + CUTSPACING 200 200  + ENCLOSURE 90 60 100 65  + ROWCOL 1 4  ;
END VIAS
COMPONENTS 17 ;
    - TAP_TAPCELL_ROW_0_0 kr408__tap_1 + SOURCE DIST + FIXED ( 17480 4080 ) N ;
    - TAP_TAPCELL_ROW_2_1 kr408__tap_1 + SOURCE DIST + FIXED ( 17480 12240 ) N ;
    - TAP_TAPCELL_ROW_4_2 kr408__tap_1 + SOURCE DIST + FIXED ( 17480 20400 ) N ;
    - ack_drv kr408__inv_4 + PLACED ( 14720 4080 ) N ;
    - ack_inv0 kr408__inv_1 + PLACED ( 15180 8160 ) FS ;
    - ack_inv1 kr408__inv_1 + PLACED ( 14260 12240 ) N ;
    - ack_inv2 kr408__inv_1 + PLACED ( 18860 16320 ) FS ;
    - ack_inv3 kr408__inv_1 + PLACED ( 14720 16320 ) FS ;
    - ack_inv4 kr408__inv_1 + PLACED ( 13340 20400 ) N ;
    - ck_drv kr408__buf_2 + PLACED ( 17940 20400 ) N ;
    - ckn_inv kr408__inv_1 + PLACED ( 20240 20400 ) N ;
    - req_drv kr408__buf_2 + PLACED ( 14720 20400 ) N ;
    - stage0 kr408__ce2_1 + PLACED ( 13800 8160 ) FS ;
    - stage1 kr408__ce2_1 + PLACED ( 12880 12240 ) N ;
    - stage2 kr408__ce2_1 + PLACED ( 15640 12240 ) N ;
    - stage3 kr408__ce2_1 + PLACED ( 13340 16320 ) FS ;
    - stage4 kr408__cgce2_1 + PLACED ( 16100 16320 ) FS ;
END COMPONENTS
PINS 7 ;
    - CK + NET CK + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 19550 28317 ) N ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met4 ( -800 -10440 ) ( 800 10440 )
        + LAYER met4 ( -13680 -10440 ) ( -12080 10440 )
        + FIXED ( 21160 14280 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met4 ( -800 -10440 ) ( 800 10440 )
        + LAYER met4 ( -13680 -10440 ) ( -12080 10440 )
        + FIXED ( 27600 14280 ) N ;
    - ack_in + NET ack_in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 15870 28317 ) N ;
    - ack_out + NET ack_out + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 15870 242 ) N ;
    - req_in + NET req_in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 14950 242 ) N ;
    - req_out + NET req_out + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 14950 28317 ) N ;
END PINS
SPECIALNETS 2 ;
    - VGND ( PIN VGND ) ( * VNB ) ( * VGND ) + USE GROUND
      + ROUTED met4 1600 + SHAPE STRIPE ( 21160 3840 ) ( 21160 24720 )
      NEW met4 1600 + SHAPE STRIPE ( 8280 3840 ) ( 8280 24720 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 3680 20400 ) ( 29440 20400 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 3680 12240 ) ( 29440 12240 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 3680 4080 ) ( 29440 4080 )
      NEW met3 330 + SHAPE DRCFILL ( 20370 20400 ) ( 21950 20400 )
      NEW met3 0 + SHAPE STRIPE ( 21160 20400 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 20390 20400 ) ( 21930 20400 )
      NEW met2 0 + SHAPE STRIPE ( 21160 20400 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 21160 20400 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 20370 12240 ) ( 21950 12240 )
      NEW met3 0 + SHAPE STRIPE ( 21160 12240 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 20390 12240 ) ( 21930 12240 )
      NEW met2 0 + SHAPE STRIPE ( 21160 12240 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 21160 12240 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 20370 4080 ) ( 21950 4080 )
      NEW met3 0 + SHAPE STRIPE ( 21160 4080 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 20390 4080 ) ( 21930 4080 )
      NEW met2 0 + SHAPE STRIPE ( 21160 4080 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 21160 4080 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 7490 20400 ) ( 9070 20400 )
      NEW met3 0 + SHAPE STRIPE ( 8280 20400 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 7510 20400 ) ( 9050 20400 )
      NEW met2 0 + SHAPE STRIPE ( 8280 20400 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 8280 20400 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 7490 12240 ) ( 9070 12240 )
      NEW met3 0 + SHAPE STRIPE ( 8280 12240 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 7510 12240 ) ( 9050 12240 )
      NEW met2 0 + SHAPE STRIPE ( 8280 12240 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 8280 12240 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 7490 4080 ) ( 9070 4080 )
      NEW met3 0 + SHAPE STRIPE ( 8280 4080 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 7510 4080 ) ( 9050 4080 )
      NEW met2 0 + SHAPE STRIPE ( 8280 4080 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 8280 4080 ) via2_3_1600_480_1_5_320_320 ;
    - VPWR ( PIN VPWR ) ( * VPB ) ( * VPWR ) + USE POWER
      + ROUTED met4 1600 + SHAPE STRIPE ( 27600 3840 ) ( 27600 24720 )
      NEW met4 1600 + SHAPE STRIPE ( 14720 3840 ) ( 14720 24720 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 3680 24480 ) ( 29440 24480 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 3680 16320 ) ( 29440 16320 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 3680 8160 ) ( 29440 8160 )
      NEW met3 330 + SHAPE DRCFILL ( 26810 24480 ) ( 28390 24480 )
      NEW met3 0 + SHAPE STRIPE ( 27600 24480 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 26830 24480 ) ( 28370 24480 )
      NEW met2 0 + SHAPE STRIPE ( 27600 24480 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 27600 24480 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 26810 16320 ) ( 28390 16320 )
      NEW met3 0 + SHAPE STRIPE ( 27600 16320 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 26830 16320 ) ( 28370 16320 )
      NEW met2 0 + SHAPE STRIPE ( 27600 16320 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 27600 16320 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 26810 8160 ) ( 28390 8160 )
      NEW met3 0 + SHAPE STRIPE ( 27600 8160 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 26830 8160 ) ( 28370 8160 )
      NEW met2 0 + SHAPE STRIPE ( 27600 8160 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 27600 8160 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 13930 24480 ) ( 15510 24480 )
      NEW met3 0 + SHAPE STRIPE ( 14720 24480 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 13950 24480 ) ( 15490 24480 )
      NEW met2 0 + SHAPE STRIPE ( 14720 24480 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 14720 24480 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 13930 16320 ) ( 15510 16320 )
      NEW met3 0 + SHAPE STRIPE ( 14720 16320 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 13950 16320 ) ( 15490 16320 )
      NEW met2 0 + SHAPE STRIPE ( 14720 16320 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 14720 16320 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 13930 8160 ) ( 15510 8160 )
      NEW met3 0 + SHAPE STRIPE ( 14720 8160 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 13950 8160 ) ( 15490 8160 )
      NEW met2 0 + SHAPE STRIPE ( 14720 8160 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 14720 8160 ) via2_3_1600_480_1_5_320_320 ;
END SPECIALNETS
NETS 17 ;
    - CK ( PIN CK ) ( ckn_inv A ) ( ck_drv A ) + USE SIGNAL ;
    - ack0 ( stage0 B ) ( ack_inv0 Y ) + USE SIGNAL ;
    - ack1 ( stage1 B ) ( ack_inv1 Y ) + USE SIGNAL ;
    - ack2 ( stage2 B ) ( ack_inv2 Y ) + USE SIGNAL ;
    - ack3 ( stage3 B ) ( ack_inv3 Y ) + USE SIGNAL ;
    - ack4 ( stage4 B ) ( ack_inv4 Y ) + USE SIGNAL ;
    - ack_in ( PIN ack_in ) ( ack_inv4 A ) + USE SIGNAL ;
    - ack_out ( PIN ack_out ) ( ack_drv Y ) + USE SIGNAL ;
    - ck_buf ( stage4 CK ) ( ck_drv X ) + USE SIGNAL ;
    - ck_n ( stage4 CKN ) ( ckn_inv Y ) + USE SIGNAL ;
    - req_in ( PIN req_in ) ( stage0 A ) + USE SIGNAL ;
    - req_out ( PIN req_out ) ( req_drv X ) + USE SIGNAL ;
    - y0 ( stage1 A ) ( stage0 Y ) ( ack_drv A ) + USE SIGNAL ;
    - y1 ( stage2 A ) ( stage1 Y ) ( ack_inv0 A ) + USE SIGNAL ;
    - y2 ( stage3 A ) ( stage2 Y ) ( ack_inv1 A ) + USE SIGNAL ;
    - y3 ( stage4 A ) ( stage3 Y ) ( ack_inv2 A ) + USE SIGNAL ;
    - y4 ( stage4 Y ) ( req_drv A ) ( ack_inv3 A ) + USE SIGNAL ;
END NETS
END DESIGN

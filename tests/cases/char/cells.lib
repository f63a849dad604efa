library ("kr408__tt_025C_1v80") {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit(1, "pf");
  nom_voltage : 1.80 ;
  lu_table_template ("delay_5x5") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1("0.0100, 0.0500, 0.1000, 0.2000, 0.5000");
    index_2("0.0005, 0.0020, 0.0050, 0.0100, 0.0200");
  }
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1("0.0100, 0.0500, 0.2000");
    index_2("0.0005, 0.0020, 0.0080");
  }
  lu_table_template ("disable_3") {
    variable_1 : input_net_transition ;
    index_1("0.0100, 0.0500, 0.2000");
  }
  power_lut_template ("power_3") {
    variable_1 : input_transition_time ;
    index_1("0.0100, 0.0500, 0.2000");
  }

  /* Inverter: 5x5 tables, delays with their own indices, transitions from the template */
  cell ("kr408__inv_1") {
    area : 5.6304 ;
    pg_pin ("VGND") { pg_type : "primary_ground" ; voltage_name : "VGND" ; }
    pg_pin ("VNB") { pg_type : "pwell" ; voltage_name : "VNB" ; }
    pg_pin ("VPB") { pg_type : "nwell" ; voltage_name : "VPB" ; }
    pg_pin ("VPWR") { pg_type : "primary_power" ; voltage_name : "VPWR" ; }
    pin ("A") { direction : "input" ; capacitance : 0.0021 ; }
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_type : "combinational" ;
        timing_sense : "negative_unate" ;
        cell_rise ("delay_5x5") {
          index_1("0.0100, 0.0500, 0.1000, 0.2000, 0.5000");
          index_2("0.0005, 0.0020, 0.0050, 0.0100, 0.0200");
          values("0.0150, 0.0210, 0.0330, 0.0570, 0.1050", \
                 "0.0180, 0.0240, 0.0360, 0.0600, 0.1080", \
                 "0.0230, 0.0290, 0.0410, 0.0650, 0.1130", \
                 "0.0330, 0.0390, 0.0510, 0.0750, 0.1230", \
                 "0.0630, 0.0690, 0.0810, 0.1050, 0.1530");
        }
        rise_transition ("delay_5x5") {
          values("0.0200, 0.0300, 0.0500, 0.0900, 0.1700", \
                 "0.0220, 0.0320, 0.0520, 0.0920, 0.1720", \
                 "0.0260, 0.0360, 0.0560, 0.0960, 0.1760", \
                 "0.0340, 0.0440, 0.0640, 0.1040, 0.1840", \
                 "0.0580, 0.0680, 0.0880, 0.1280, 0.2080");
        }
        cell_fall ("delay_5x5") {
          index_1("0.0100, 0.0500, 0.1000, 0.2000, 0.5000");
          index_2("0.0005, 0.0020, 0.0050, 0.0100, 0.0200");
          values("0.0120, 0.0170, 0.0270, 0.0470, 0.0870", \
                 "0.0145, 0.0195, 0.0295, 0.0495, 0.0895", \
                 "0.0185, 0.0235, 0.0335, 0.0535, 0.0935", \
                 "0.0265, 0.0315, 0.0415, 0.0615, 0.1015", \
                 "0.0505, 0.0555, 0.0655, 0.0855, 0.1255");
        }
        fall_transition ("delay_5x5") {
          values("0.0150, 0.0230, 0.0390, 0.0710, 0.1350", \
                 "0.0170, 0.0250, 0.0410, 0.0730, 0.1370", \
                 "0.0210, 0.0290, 0.0450, 0.0770, 0.1410", \
                 "0.0290, 0.0370, 0.0530, 0.0850, 0.1490", \
                 "0.0530, 0.0610, 0.0770, 0.1090, 0.1730");
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power ("power_3") { values("0.0031, 0.0033, 0.0040"); }
        fall_power ("power_3") { values("0.0012, 0.0014, 0.0021"); }
      }
    }
  }

  cell ("kr408__buf_2") {
    area : 8.7584 ;
    pg_pin ("VGND") { pg_type : "primary_ground" ; voltage_name : "VGND" ; }
    pg_pin ("VNB") { pg_type : "pwell" ; voltage_name : "VNB" ; }
    pg_pin ("VPB") { pg_type : "nwell" ; voltage_name : "VPB" ; }
    pg_pin ("VPWR") { pg_type : "primary_power" ; voltage_name : "VPWR" ; }
    pin ("A") { direction : "input" ; capacitance : 0.0017 ; }
    pin ("X") {
      direction : "output" ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        timing_type : "combinational" ;
        timing_sense : "positive_unate" ;
        cell_rise ("delay_3x3") { values("0.0410, 0.0510, 0.0610", "0.0450, 0.0550, 0.0650", "0.0490, 0.0590, 0.0690"); }
        cell_fall ("delay_3x3") { values("0.0370, 0.0470, 0.0570", "0.0410, 0.0510, 0.0610", "0.0450, 0.0550, 0.0650"); }
        rise_transition ("scalar") { values("0.0400"); }
        fall_transition ("scalar") { values("0.0300"); }
      }
    }
  }

  /* C-element. The enable arcs from A carry both tables in each when group, so that
     tz1 is larger in the first group and tz0 in the second. */
  cell ("kr408__ce2_1") {
    area : 5.6304 ;
    pg_pin ("VGND") { pg_type : "primary_ground" ; voltage_name : "VGND" ; }
    pg_pin ("VNB") { pg_type : "pwell" ; voltage_name : "VNB" ; }
    pg_pin ("VPB") { pg_type : "nwell" ; voltage_name : "VPB" ; }
    pg_pin ("VPWR") { pg_type : "primary_power" ; voltage_name : "VPWR" ; }
    pin ("A") { direction : "input" ; capacitance : 0.0021 ; }
    pin ("B") { direction : "input" ; capacitance : 0.0020 ; }
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      three_state : "A^B" ;
      timing () {
        related_pin : "A" ;
        timing_type : "three_state_enable" ;
        timing_sense : "positive_unate" ;
        when : "B" ;
        cell_rise ("delay_3x3") { values("0.0380, 0.0480, 0.0580", "0.0420, 0.0520, 0.0620", "0.0460, 0.0560, 0.0660"); }
        cell_fall ("delay_3x3") { values("0.0170, 0.0270, 0.0370", "0.0210, 0.0310, 0.0410", "0.0250, 0.0350, 0.0450"); }
      }
      timing () {
        related_pin : "A" ;
        timing_type : "three_state_enable" ;
        timing_sense : "negative_unate" ;
        when : "!B" ;
        cell_rise ("delay_3x3") { values("0.0330, 0.0430, 0.0530", "0.0370, 0.0470, 0.0570", "0.0410, 0.0510, 0.0610"); }
        cell_fall ("delay_3x3") { values("0.0200, 0.0300, 0.0400", "0.0240, 0.0340, 0.0440", "0.0280, 0.0380, 0.0480"); }
      }
      timing () {
        related_pin : "A" ;
        timing_type : "three_state_disable" ;
        timing_sense : "negative_unate" ;
        cell_rise ("disable_3") { values("0.0230, 0.0260, 0.0320"); }
        cell_fall ("disable_3") { values("0.0260, 0.0290, 0.0350"); }
        rise_transition ("scalar") { values("0"); }
        fall_transition ("scalar") { values("0"); }
      }
      timing () {
        related_pin : "B" ;
        timing_type : "three_state_enable" ;
        timing_sense : "negative_unate" ;
        when : "A" ;
        cell_fall ("delay_3x3") { values("0.0190, 0.0290, 0.0390", "0.0230, 0.0330, 0.0430", "0.0270, 0.0370, 0.0470"); }
        fall_transition ("delay_3x3") { values("0.0200, 0.0300, 0.0400", "0.0200, 0.0300, 0.0400", "0.0200, 0.0300, 0.0400"); }
      }
      timing () {
        related_pin : "B" ;
        timing_type : "three_state_enable" ;
        timing_sense : "negative_unate" ;
        when : "!A" ;
        cell_rise ("delay_3x3") { values("0.0300, 0.0400, 0.0500", "0.0340, 0.0440, 0.0540", "0.0380, 0.0480, 0.0580"); }
        rise_transition ("delay_3x3") { values("0.0200, 0.0300, 0.0400", "0.0200, 0.0300, 0.0400", "0.0200, 0.0300, 0.0400"); }
      }
      timing () {
        related_pin : "B" ;
        timing_type : "three_state_disable" ;
        timing_sense : "negative_unate" ;
        cell_rise ("disable_3") { values("0.0200, 0.0230, 0.0290"); }
        cell_fall ("disable_3") { values("0.0220, 0.0250, 0.0310"); }
        rise_transition ("scalar") { values("0"); }
        fall_transition ("scalar") { values("0"); }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power ("power_3") { values("0.0021, 0.0023, 0.0030"); }
        fall_power ("power_3") { values("0.0011, 0.0013, 0.0020"); }
      }
    }
  }

  cell ("kr408__cgce2_1") {
    area : 8.1328 ;
    pg_pin ("VGND") { pg_type : "primary_ground" ; voltage_name : "VGND" ; }
    pg_pin ("VNB") { pg_type : "pwell" ; voltage_name : "VNB" ; }
    pg_pin ("VPB") { pg_type : "nwell" ; voltage_name : "VPB" ; }
    pg_pin ("VPWR") { pg_type : "primary_power" ; voltage_name : "VPWR" ; }
    pin ("A") { direction : "input" ; capacitance : 0.0021 ; }
    pin ("B") { direction : "input" ; capacitance : 0.0021 ; }
    pin ("CK") { direction : "input" ; capacitance : 0.0019 ; }
    pin ("CKN") { direction : "input" ; capacitance : 0.0022 ; }
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      three_state : "!CK | CKN | (A^B)" ;
      timing () {
        related_pin : "A" ; timing_type : "three_state_enable" ; timing_sense : "negative_unate" ; when : "!B & CK & !CKN" ;
        cell_rise ("delay_3x3") { values("0.0470, 0.0570, 0.0670", "0.0510, 0.0610, 0.0710", "0.0550, 0.0650, 0.0750"); }
      }
      timing () {
        related_pin : "A" ; timing_type : "three_state_enable" ; timing_sense : "positive_unate" ; when : "B * CK * CKN'" ;
        cell_fall ("delay_3x3") { values("0.0270, 0.0370, 0.0470", "0.0310, 0.0410, 0.0510", "0.0350, 0.0450, 0.0550"); }
      }
      timing () {
        related_pin : "A" ; timing_type : "three_state_disable" ; timing_sense : "negative_unate" ;
        cell_rise ("disable_3") { values("0.0240, 0.0270, 0.0330"); }
        cell_fall ("disable_3") { values("0.0250, 0.0280, 0.0340"); }
      }
      timing () {
        related_pin : "B" ; timing_type : "three_state_enable" ; timing_sense : "negative_unate" ; when : "!A CK !CKN" ;
        cell_rise ("delay_3x3") { values("0.0480, 0.0580, 0.0680", "0.0520, 0.0620, 0.0720", "0.0560, 0.0660, 0.0760"); }
      }
      timing () {
        related_pin : "B" ; timing_type : "three_state_enable" ; timing_sense : "negative_unate" ; when : "A & CK & !CKN" ;
        cell_fall ("delay_3x3") { values("0.0280, 0.0380, 0.0480", "0.0320, 0.0420, 0.0520", "0.0360, 0.0460, 0.0560"); }
      }
      timing () {
        related_pin : "B" ; timing_type : "three_state_disable" ; timing_sense : "negative_unate" ;
        cell_rise ("disable_3") { values("0.0200, 0.0230, 0.0290"); }
        cell_fall ("disable_3") { values("0.0210, 0.0240, 0.0300"); }
      }
      timing () {
        related_pin : "CK" ; timing_type : "three_state_enable" ; timing_sense : "positive_unate" ; when : "!A & !B & !CKN" ;
        cell_rise ("delay_3x3") { values("0.0410, 0.0510, 0.0610", "0.0450, 0.0550, 0.0650", "0.0490, 0.0590, 0.0690"); }
      }
      timing () {
        related_pin : "CK" ; timing_type : "three_state_enable" ; timing_sense : "positive_unate" ; when : "A & B & !CKN" ;
        cell_fall ("delay_3x3") { values("0.0230, 0.0330, 0.0430", "0.0270, 0.0370, 0.0470", "0.0310, 0.0410, 0.0510"); }
      }
      timing () {
        related_pin : "CK" ; timing_type : "three_state_disable" ; timing_sense : "negative_unate" ;
        cell_rise ("disable_3") { values("0.0180, 0.0210, 0.0270"); }
        cell_fall ("disable_3") { values("0.0190, 0.0220, 0.0280"); }
      }
      timing () {
        related_pin : "CKN" ; timing_type : "three_state_enable" ; timing_sense : "negative_unate" ; when : "!A & !B & CK" ;
        cell_rise ("delay_3x3") { values("0.0420, 0.0520, 0.0620", "0.0460, 0.0560, 0.0660", "0.0500, 0.0600, 0.0700"); }
      }
      timing () {
        related_pin : "CKN" ; timing_type : "three_state_enable" ; timing_sense : "negative_unate" ; when : "A & B & CK" ;
        cell_fall ("delay_3x3") { values("0.0240, 0.0340, 0.0440", "0.0280, 0.0380, 0.0480", "0.0320, 0.0420, 0.0520"); }
      }
      timing () {
        related_pin : "CKN" ; timing_type : "three_state_disable" ; timing_sense : "positive_unate" ;
        cell_rise ("disable_3") { values("0.0160, 0.0190, 0.0250"); }
        cell_fall ("disable_3") { values("0.0170, 0.0200, 0.0260"); }
      }
    }
  }

  cell ("kr408__tap_1") {
    area : 1.8768 ;
    pg_pin ("VGND") { pg_type : "primary_ground" ; voltage_name : "VGND" ; }
    pg_pin ("VNB") { pg_type : "pwell" ; voltage_name : "VNB" ; }
    pg_pin ("VPB") { pg_type : "nwell" ; voltage_name : "VPB" ; }
    pg_pin ("VPWR") { pg_type : "primary_power" ; voltage_name : "VPWR" ; }
  }
}

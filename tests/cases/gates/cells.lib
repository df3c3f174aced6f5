library (stand_in) {
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (Q) {
      direction : "output";
    }
    pin (Q_N) {
      direction : "output";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (sg13g2_antennanp) {
    pin (A) {
      direction : "input";
    }
  }
  cell (sg13g2_fill_1) {
  }
}

"""Layout of the register-file macro (issue 11): generic static-CMOS leaf cells pitch-matched
to the bitcell (`leaf.layout_leaf`) and the assembled macro. Drawn with klayout.db on raw kit
layers; every dimension from flenbit.layout.rules."""

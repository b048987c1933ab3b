# Shuttle structure table
#
# Odd and even numbers each give every fit term in at least two structures: squares per
# layer among the serpentines and coupled lines, area over distance among all (design
# review DR-8); check_rank tests it. Lengths give sg13g2_inv_1 at typ_1p20V_25C a resistance
# ratio of 0.02 to 1, plates aside, and no structure holds more than 1.5 pF (DR-2).

# Define the reference
define_structure 0 -family none

# Define the serpentines
define_structure 1 -family serpentine -layer Metal1 -width_factor 1 -runs 31 -run_length 150
define_structure 2 -family serpentine -layer Metal1 -width_factor 2 -runs 14 -run_length 150
define_structure 3 -family serpentine -layer Metal2 -width_factor 1 -runs 32 -run_length 150
define_structure 4 -family serpentine -layer Metal2 -width_factor 2 -runs 11 -run_length 150
define_structure 5 -family serpentine -layer Metal3 -width_factor 1 -runs 19 -run_length 150
define_structure 6 -family serpentine -layer Metal3 -width_factor 2 -runs 6 -run_length 135

# Define the coupled lines
define_structure 7 -family coupled -layer Metal1 -spacing_factor 1 -runs 12 -run_length 150
define_structure 8 -family coupled -layer Metal1 -spacing_factor 2 -runs 16 -run_length 150
define_structure 9 -family coupled -layer Metal1 -spacing_factor 4 -runs 20 -run_length 150
define_structure 10 -family coupled -layer Metal2 -spacing_factor 1 -runs 14 -run_length 150
define_structure 11 -family coupled -layer Metal2 -spacing_factor 2 -runs 16 -run_length 150
define_structure 12 -family coupled -layer Metal2 -spacing_factor 4 -runs 20 -run_length 150
define_structure 13 -family coupled -layer Metal3 -spacing_factor 1 -runs 8 -run_length 150
define_structure 14 -family coupled -layer Metal3 -spacing_factor 2 -runs 12 -run_length 150
define_structure 15 -family coupled -layer Metal3 -spacing_factor 4 -runs 16 -run_length 150

# Define the fringing combs
define_structure 16 -family comb -layer Metal1 -fingers 60 -finger_length 24 -under substrate
define_structure 17 -family comb -layer Metal1 -fingers 90 -finger_length 24 -under substrate
define_structure 18 -family comb -layer Metal2 -fingers 80 -finger_length 24 -under substrate
define_structure 19 -family comb -layer Metal2 -fingers 80 -finger_length 24 -under plane
define_structure 20 -family comb -layer Metal3 -fingers 80 -finger_length 24 -under plane
define_structure 21 -family comb -layer Metal3 -fingers 80 -finger_length 24 -under substrate

# Define the plates
define_structure 22 -family plate -layer Metal1 -tiles 1 -tile 25 -under substrate
define_structure 23 -family plate -layer Metal1 -tiles 3 -tile 25 -under substrate
define_structure 24 -family plate -layer Metal2 -tiles 3 -tile 25 -under plane
define_structure 25 -family plate -layer Metal2 -tiles 2 -tile 25 -under substrate
define_structure 26 -family plate -layer Metal3 -tiles 4 -tile 25 -under substrate
define_structure 27 -family plate -layer Metal3 -tiles 3 -tile 25 -under plane

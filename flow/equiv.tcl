yosys read_slang $::env(RTL) --top almo_counter
yosys proc
yosys opt_clean
yosys splitnets
yosys rename almo_counter gold
yosys design -stash gold

yosys read_liberty -ignore_miss_func $::env(LIBERTY)
yosys read_verilog $::env(NETLIST)
yosys hierarchy -top almo_counter
yosys flatten
yosys rename almo_counter gate
yosys design -stash gate

# registers pair up by name, so the induction needs no state mapping
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys async2sync
yosys equiv_simple -seq 5
yosys equiv_induct -seq 5
yosys equiv_status -assert

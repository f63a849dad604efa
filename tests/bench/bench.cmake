# INVERTER DELAY SCRIPT
add_test(NAME inverter_delay_refuses_bad_input COMMAND ${CMAKE_SOURCE_DIR}/tests/bench/inverter_delay_test.sh)

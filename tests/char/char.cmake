# VERILOG VIEWS SCRIPT
add_test(NAME verilog_views_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/char/test_verilog.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

# SPICE NETLIST AND LOG READER
add_test(NAME spice_reader_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/char/test_spice.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

# VERILOG VIEWS SCRIPT
add_test(NAME verilog_views_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/char/test_verilog.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(verilog_views_script PROPERTIES TIMEOUT 60)

# STANDING-STATE BENCH SCRIPT
add_test(NAME standing_bench_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/standing/test_standing.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

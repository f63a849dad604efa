# COMPARE BENCH SCRIPT
add_test(NAME compare_bench_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/compare/test_compare.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

# RESULTS PAGE SCRIPT
add_test(NAME results_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/compare/test_results.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

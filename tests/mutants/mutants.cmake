# FIXED MUTANT LIST SCRIPT
add_test(NAME mutant_cases_judges_exits COMMAND ${CMAKE_SOURCE_DIR}/tests/mutants/mutant_cases_test.sh)

# MUTANT SCORE SCRIPT
add_test(NAME mutants_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/mutants/test_mutants.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

# FIXED MUTANT LIST SCRIPT
add_test(NAME mutant_cases_judges_exits COMMAND ${CMAKE_SOURCE_DIR}/tests/mutants/mutant_cases_test.sh)
set_tests_properties(mutant_cases_judges_exits PROPERTIES TIMEOUT 60)

# MUTANT SCORE SCRIPT
add_test(NAME mutants_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/mutants/test_mutants.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
set_tests_properties(mutants_script PROPERTIES TIMEOUT 60)

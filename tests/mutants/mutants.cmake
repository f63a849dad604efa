# FIXED MUTANT LIST SCRIPT
add_test(NAME mutant_cases_judges_exits COMMAND ${CMAKE_SOURCE_DIR}/tests/mutants/mutant_cases_test.sh)
set_tests_properties(mutant_cases_judges_exits PROPERTIES TIMEOUT 60)

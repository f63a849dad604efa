# CHARACTERISATION SCRIPT
add_test(NAME characterise_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/char/test_characterise.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

# SECOND SIMULATION SCRIPT
add_test(NAME char_second_simulation_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/char/test_second_simulation.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

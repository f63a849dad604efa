# BLOCK REPORT SCRIPT
add_test(NAME block_report_script
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/block/test_block_report.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

# BLOCK PIPELINE BENCH
add_test(NAME block_pipeline_bench
  COMMAND bash tests/block/test_pipeline.sh
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

# BLOCK GDS MERGE
add_test(NAME block_merge_gds
  COMMAND sh -c "exec \"\${PYTHON_EXE:-python3}\" tests/block/test_merge_gds.py"
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})

# GEOMETRY EQUALITY CHECK
add_test(NAME xor_self_test COMMAND ${CMAKE_SOURCE_DIR}/tests/xor/self_test.sh)

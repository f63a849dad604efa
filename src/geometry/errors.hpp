#pragma once

#include <stdexcept>
#include <string>

namespace kinrow {

// Exit codes of the kinrow command.
constexpr int kExitOk = 0;
constexpr int kExitBadInput = 1;
constexpr int kExitInfeasible = 2;

// Every message that kinrow can stop with has a number in doc/messages.md (KR-0001 and on).
// Input errors exit 1; a constraint system that cannot be solved, or a pass that merges or splits a net, exits 2.
class Error : public std::runtime_error {
 public:
  Error(int id, int exitCode, const std::string &text)
      : std::runtime_error(text), id_(id), exitCode_(exitCode) {}
  int id() const { return id_; }
  int exitCode() const { return exitCode_; }
  std::string tagged() const;  // "KR-0012: text"

 private:
  int id_;
  int exitCode_;
};

[[noreturn]] void inputError(int id, const std::string &text);
[[noreturn]] void infeasibleError(int id, const std::string &text);

}  // namespace kinrow

#pragma once

#include <stdexcept>

namespace model {

// Every input or configuration failure; the tool maps it to exit code 2.
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace model

#pragma once

#include <stdexcept>
#include <string>

namespace workingload {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}

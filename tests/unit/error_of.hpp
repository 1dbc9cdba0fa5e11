#pragma once

#include <string>

#include <gtest/gtest.h>

#include "error.hpp"

// the message of the workingload::Error that `action` throws, or a failure if it throws none
template <typename Action>
std::string error_of(Action action)
{
    try {
        action();
    } catch (const workingload::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no workingload::Error thrown";
    return "";
}

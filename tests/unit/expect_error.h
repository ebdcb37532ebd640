// Expects an action to throw ErrorType with a message that contains a given text
#pragma once

#include <functional>
#include <string>

#include <gtest/gtest.h>

namespace cibank::test {

template <typename ErrorType>
void expect_error_containing(const std::function<void()>& action, const std::string& text)
{
    try {
        action();
        ADD_FAILURE() << "no error thrown, expected one containing '" << text << "'";
    } catch (const ErrorType& error) {
        EXPECT_NE(std::string(error.what()).find(text), std::string::npos) << error.what();
    }
}

}  // namespace cibank::test

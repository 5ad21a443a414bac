#pragma once

#include <gtest/gtest.h>

#include <functional>
#include <stdexcept>
#include <string>

// the action must throw std::runtime_error whose text holds fragment
inline void expect_error(const std::function<void()>& action, const std::string& fragment) {
    try {
        action();
        ADD_FAILURE() << "no error, expected one mentioning '" << fragment << "'";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos)
            << "error '" << error.what() << "' does not mention '" << fragment << "'";
    }
}

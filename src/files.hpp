#pragma once

#include <filesystem>
#include <string>

namespace workingload {

// writes to a temporary name beside the file and renames it, so that no reader sees a part
void write_atomically(const std::filesystem::path& path, const std::string& text);

}

#include "files.hpp"

#include <fstream>

#include <unistd.h>

#include "error.hpp"

namespace workingload {

namespace fs = std::filesystem;

void write_atomically(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    fs::path temporary = path;
    temporary += ".tmp." + std::to_string(::getpid());
    {
        std::ofstream file(temporary);
        file << text;
        if (!file)
            throw Error("cannot write " + temporary.string());
    }
    fs::rename(temporary, path);
}

}
